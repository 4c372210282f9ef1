# Cirquil

Cirquil turns a continuous-time sigma-delta loop specification into a sized, drawn and signed-off gm-C integrator
front end on SKY130 1.8 V devices (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po). It is a Rust crate, library and
binary, that writes each cell's SPICE subcircuit, GDS (through gds21) and LEF (through lef21) from one typed cell
description, and runs ngspice, Magic, netgen and KLayout as subprocesses.

## 1 Set-up

The project is built and tested with two commands from the repository root.

    make          # builds the tool, sizes int1_gm, DAC1 and the bank and builds every view of the reference design into build/
    make test     # the test command: loop coefficients, their Python check, the loop run, the gm/ID table
                  # regeneration and second calculations, the crate's tests (saturation, swing ends, cascode
                  # gate window, DAC1 level table and the checks' own cases), the cases of the Python checks
                  # and the own layout check on the built int1

The following tools must be on the machine.

| tool | use |
|---|---|
| Rust (cargo) | builds the tool; crates gds21 0.2.0, lef21 0.2.0, toml and serde from crates.io |
| ngspice 45 | the tool's own simulations and the benches |
| Magic, netgen, KLayout | extraction, LVS and DRC, run by the sign-off command |
| sky130A under $PDK_ROOT | models and technology files; layer numbers and rules are read from it |
| `signoff` | the project's sign-off command |
| Python 3.11 or 3.13 with venv | the coefficient check, the gm/ID table check, the noise and HD3 second calculations, the coupling table and the own layout check, with numpy, scipy, sympy and the klayout package (KLayout's standalone Python module) from tests/requirements.txt |

Debian's own python3 is externally managed and refuses pip, so `make test` (through `make python`) makes the venv
build/venv with the first python3 on the PATH and installs tests/requirements.txt into it, and every Python check
runs with that interpreter. Debian ships the venv module in python3.13-venv, which .ci/run installs where it is
missing. A PYTHON given on the make command line is used as it is and must hold the packages already.

The crates gds21 and lef21 are used at the versions named above, which crates.io serves.

## 2 Sign-off

`signoff run signoff/int1.toml` judges what `make` has built: DRC, LVS, extraction, the LEF abstract, the committed
views and the specification rows on the extracted netlist. The top cell int1 is extracted with wire resistance
(parasitics "rc"), its parts int1_gm, dac1, bank1 and bias1 with capacitance only. The benches of int1 set
ngspice's KLU solver, which ngspice 45 does not offer for noise analysis, with a shunt of 1e12 Ohm from every node to
ground (`option rshunt`), without which KLU went through gmin stepping at every operating point of int1 with wire
resistance (datasheet, section 17.3). The benches whose outputs are free (swing, cmstep) start from the outputs at
vcm through a node set. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, step, cell and
fault of the specification that is not met or not built yet. The specification itself is the locked file
signoff/int1.limits.toml.

While designing, a single bench runs with `signoff sim signoff/int1.toml BENCH --corner NAME`. .ci/run runs every
bench on the extracted netlist at all eight corners and keeps each run's folder under build/ci. The op bench is run
once, by `signoff run` for the stretch row idd, and .ci/run reads its figures from signoff's run folders. The
benches of int1 hold DAC1 at word 0 and load the outputs with the drawn bank. The benches of int1_gm alone sink I_u
(DAC1's copy ratio, 2.2849 IREF, 22.85 uA at tt) from each output with a bench current source, and the DAC1
benches hold the outputs with bench sources. The benches are listed in the following table.

| bench | figures | use |
|---|---|---|
| op | idd_ua, iref_ua, gm1_us, ifs_ua, fs_ratio, x1_sign_plus, x1_sign_minus | int1 with the outputs held at 1.10 V: supply and reference current, Gm1 from a 2 mV input step, DAC1 full scale, I_FS/(Gm1 V_FS) and the sign of x1's change at words +1 and -1 |
| gm | gm1_us, rout_kohm, gain_est_db | transconductance, output resistance per side and 2 Gm1 r_out |
| gm_noise | vn_1mhz_nv, gm1_ac_us, iout_1mhz_pa | input-referred noise at 1 MHz with the outputs held, Gm1 of the same ac run, output current noise |
| gm_hd3 | hd3_dbc, i1_ua | third harmonic of the output current for 200 mVpp differential at 1 MHz, outputs held, taken as exact sums over two periods |
| swing | cm_rest_mv, cm_shift_mv, out_high_v, out_low_v | output common mode of int1 with the outputs free at the swing ends |
| cmstep | cm_step_code0_mv, cm_overshoot_code0_pct, cm_step_code31_mv, cm_overshoot_code31_pct | common-mode loop step of int1 at trim codes 0 and 31 set on its trim ports; .ci/run runs it on int1 extracted with capacitances only, as each corner's two transients take tens of minutes of ngspice with wire resistance |
| trim_tt | gm1_us, cd_code0_pf, cd_code31_pf, trim_code_tt, cd_code_tt_pf, fu_code_tt_mhz | int1 at tt: C_d at codes 0 and 31 from the impedance at f_u, the code that their line puts nearest Gm1/(2 pi f_u), and C_d and f_u at that code; .ci/run runs it at tt for the centring check |
| dac1_fs | gm1_us, ifs_ua, fs_ratio, x1_sign_plus, x1_sign_minus, iref_ua | int1_gm and dac1 with the outputs held: Gm1 from a 1 mV input step, DAC1 full scale from words +1 and -1, I_FS/(Gm1 V_FS), and the sign of the change of x1 at words +1 and -1 |
| dac1_switch | iu_ua, dq_plus_pct, dq_minus_pct, charge_error_pct, asymmetry_pct, delay_ps | dac1 alone with the outputs held, the word toggling at 64 MHz: the x1 charge of a period just after a change against a held one (run at tt and ss_cold only) |

## 3 Loop coefficients

Step 1 of the flow reads a loop specification (specs/reference.toml is the reference modulator) and is run with
two commands.

    cirquil coefficients specs/reference.toml   # a2, a3, d2, HTC1, HTC3 and f_u into build/reference/coefficients.toml
    cirquil loop specs/reference.toml           # ideal discrete-time loop run into build/reference/loop.toml

`cirquil coefficients` discretises each branch by impulse invariance, solves the coefficients against the
specification's NTF and fails unless the numerators of NTF_ET1 and NTF_ET3 vanish within 1e-12. `cirquil loop`
prints the integrator state peaks and the in-band SQNR at the specification's amplitudes, and fails when
integrator 1 leaves the per-side swing. `make coefficient-check` compares the written coefficients with
tests/coefficients_check.py, which recomputes them with scipy and sympy, within 1e-9. The figures are given in
the loop datasheet, section 3.

## 4 gm/ID tables

Step 2 of the flow sweeps nfet_01v8 and pfet_01v8 at the finger widths that the cells draw, at five processes,
three supplies and three temperatures, and commits the result under tables/sky130A/. It is run with the
following commands.

    cirquil gmid [-j N] [--only tt_1v80_27c]   # regenerate the tables (all 45 batches by default)
    cirquil gmid --check                       # regenerate into build/gmid and compare within 1e-6 relative
    cirquil gmid-at 'nfet_01v8 w=5 l=2 vds=0.3 vsb=0.5 gm_id=12' --only tt_1v80_27c

A lookup outside the swept range fails with the quantity and the range. `make gmid-check` regenerates every
table, compares it with the committed one and runs tests/gmid_check.py, which recomputes table values with
separate ngspice runs. The sweep, the file format, the second calculations and the timing are given in the gm/ID
datasheet.

## 5 Sizing

Step 3 of the flow sizes int1_gm and its capacitors from the loop's f_u and the gm/ID tables, and DAC1 and the
bank's switches from their own ngspice runs. It is run with one command, which `make` runs before `cirquil build`.

    cirquil size specs/reference.toml   # every size of int1_gm, DAC1, the bank and bias1 into build/reference/sizing.toml

`cirquil size` reads f_u from build/reference/coefficients.toml (step 1), the committed gm/ID tables of each
corner (step 2) and the corners of the locked limits. It fits a res_high_po model at each corner from two short
ngspice runs under build/reference/sizing_runs. It takes the least load ratio whose predicted worst noise keeps
room under the target, with the shortest load length that holds the gain, and sizes the pair, cascodes, replica
and its feed, tail, CMFB, node Y and bias around it. sizing.toml holds every device and resistor part with its L,
fingers or pieces and the figure that set it, the I_u of the benches, the capacitor values and the predictions.
The command prints its search, then the predicted Gm1, 2 Gm1 r_out, input-referred noise at 1 MHz, pair current
and needed trim factor at each of the eight corners, the capacitor values with their MiM area, and its own time.
It fails when the trim range of 0.70 to 1.47 does not cover a corner.

DAC1 is sized after int1_gm. The copy ratio I_u/IREF is a1/b1 Gm1 V_FS over IREF, with Gm1 and IREF from the gm
bench on the sized int1_gm netlist at tt; int1_gm is predicted again at that ratio, and simulated again should a
device move. The unit sink (finger width, L and fingers) is the least gate area whose Monte Carlo sigma at tt is
at most 0.35 %: 200 units in one deck with the kit's mismatch on (seed 14, one thread), each written with m and
mult equal to its fingers and its degeneration as separate pieces, candidates run in order of gate area. The
chosen unit's sigma must lie within 30 % of a Pelgrom estimate from the kit's matching constants
(models_global.spice). The reference resistor, the replica's level resistor and the gate-line filter resistor
are then tuned on the drawn dac1 netlist at tt, and the gate-line pole is measured at every corner and must lie
below 50 kHz.

The bank is sized last. Without a centring, its unit is a square cap_mim_m3_1 of the trim LSB by the kit's own area and edge terms at
tt, the trim bits are 1, 2, 4, 8 and 16 units on each output to vss, the floating part an antiparallel pair of one
unit each way, and the fixed part the whole number of units on each output that brings code 0 nearest 0.70 of C_d.
Each bit's switch is nfet_01v8 fingers at L = 0.5 um, one finger a unit, of the least width whose zero
1/(2 pi R_on C), with R_on from an ngspice run of one finger at each corner taken 1.5 times for the wiring, lies
above 100 f_u at every corner. The command prints R_on, C and the zero of each bit. bias1's sizes are design
constants. `cirquil build` draws every cell from sizing.toml and places them in int1, and prints each cell's size
and its area by part, so `cirquil size` followed by `make` rebuilds every view from the specification alone.

The schematic sizing sees neither the drawn cell's own output capacitance nor its wiring, so the bank and DAC1's
copy ratio are centred on int1 as extracted with wire resistance (architecture, section 3.8) with one command.

    cirquil centre specs/reference.toml --runs DIR --run TEXT   # specs/reference.centring.toml from DIR's runs

It reads the op runs at every corner and the trim_tt run at tt in DIR (files op_CORNER.txt and trim_tt_tt.txt, each
holding the bench's line as .ci/run keeps it) and the sizing.toml that built them, and writes the unit's side, the
fixed units on each output and DAC1's copy ratio, with TEXT naming the runs. The unit moves C_d by 0.0248 of
Gm1/(2 pi f_u) a code, the fixed units put that C_d at code 12, and the copy ratio places the least and greatest
I_FS/(Gm1 V_FS) of the corners equally far from a1/b1. `cirquil size` reads the file when it is present, so the
loop is `cirquil centre`, `cirquil size`, `make`, the two benches again, until the code at tt moves by less than
one code (three passes at commit 8d56c1a, datasheet section 17.4). The file is committed with its generator.

Further commands judge the drawn cell on its bench runs, and .ci/run runs them.

    cirquil prediction [--runs build/ci]   # predictions against the gm and gm_noise runs
    cirquil targets [--runs build/ci]      # sizing targets at every corner
    cirquil fullscale [--runs build/ci] [--bench op]   # DAC1 full scale and sign against Gm1 at every corner
    cirquil centring [--runs build/ci]     # code and step at tt, full scale of int1 at every corner

`cirquil prediction` compares the predicted Gm1, gain and noise with the gm and gm_noise runs on the extracted
netlist at the same corner, within 15 % (1.5 dB for the gain), names the worst corner of each figure, and checks
that the nominal C_d, centred on the predicted Gm1 at tt, lies within 5 % of the extracted Gm1. `cirquil targets`
judges the sizing's targets at every corner, which are tighter than the specification's rows: noise of at most
28 nV/rtHz at 1 MHz, 2 Gm1 r_out of at least 46 dB, HD3 of at most -65 dBc, and a common-mode step overshoot of at
most 10 % at trim codes 0 and 31. A missed target fails unless it is listed under cirquil:miss. `cirquil
fullscale` requires the right sign of x1's change at words +1 and -1 and I_FS/(Gm1 V_FS) within 3 % of its
reference at every corner of the dac1_fs runs (int1_gm and dac1 side by side) or, with `--bench op`, of the op runs
(int1 as extracted), with misses listed under cirquil:miss. The reference is a1/b1 for the op runs, and for dac1_fs
the copy ratio times IREF over Gm1 V_FS of the sizing's gm run at tt, which is a1/b1 unless a centring on int1 as
extracted sets the copy ratio. For dac1_fs it also compares the figure at tt with IREF times the copy ratio over
Gm1 V_FS of the bench, within 1 %. `cirquil centring` requires the code at tt, from the trim_tt run's C_d at codes 0
and 31 and Gm1, within two codes of the nominal code 12, one code's step at most 0.025 of Gm1/(2 pi f_u), the
bench's own code equal to the rounded code of its figures, and I_FS/(Gm1 V_FS) of signoff's op runs within 3 % of
a1/b1 at every corner. The sizes, the predictions and the bench figures are given in the datasheet.

## 6 Own checks

The project's own checks run in `make test` or in .ci/run. `cirquil saturation --corner NAME` checks that every
transistor of int1 (int1_gm, dac1 less its switches that are off at word 0 and its inverters and MOS capacitors,
and bias1) keeps its drain-source voltage 50 mV above saturation (0.1 V in weak inversion) at a bench's operating
point with DAC1 at word 0, on the built schematic netlists, with the corners read from the locked limits. The checks are listed in the following table.

| check | runs in | holds |
|---|---|---|
| tests/saturation.rs | `make test` | every transistor saturated at the op bench's point at tt and ss_cold |
| tests/swing.rs | `make test` | every transistor of int1 saturated at both swing ends (+-2 swing_per_side_v of x1) at every corner, with the inputs at rest and at full scale (1.25 V +- V_FS/2 on each side, both polarities), the 21 uA disturbance pushed, off and pulled, and DAC1 at word 0 sinking I_u from each output |
| tests/swing.rs (swing_ss_cold, swing_ff_hot_1v62) | `make test` | the cascode gate window at ss_cold and ff_hot_1v62 on the same runs, with the room below the gate (pair) and above it (cascodes and feed) |
| `cirquil prediction` | .ci/run | the sizing's predictions against the gm and gm_noise runs at every corner, and the C_d centring |
| `cirquil targets` | .ci/run | the sizing's targets at every corner |
| tests/swing.rs (DAC1 cases) | `make test` | DAC1's sinks and steering switches saturated at words +1, 0 and -1 with both outputs at the lowest and at the highest level of the swing cases, every corner; its bias devices once a corner; the room below and above VSW |
| tests/dac1.rs | `make test` | the level table traced through the committed and the built dac1 netlist (dac_a = 1 steers unit A to outn, dac_b = 1 unit B), and the full-scale bench's V_FS |
| `cirquil fullscale` | .ci/run | DAC1's sign and I_FS/(Gm1 V_FS) within 3 % of its reference at every corner, on the dac1_fs runs with the hand calculation at tt |
| `cirquil convergence` | .ci/run | every operating point of the op, swing and cmstep runs at every corner and of the trim_tt run at tt converges without gmin or source stepping (no such note of ngspice in the run's log, which must show a finished analysis) |
| `cirquil centring` | .ci/run | the code at tt within two codes of 12 and the step at most 0.025 of C_d (trim_tt at tt), and I_FS/(Gm1 V_FS) within 3 % of a1/b1 at every corner on int1's op runs from signoff run |
| tests/noise_check.py | .ci/run | the printed input-referred noise against the output noise over 2 Gm1, within 2 % |
| tests/hd3_check.py | .ci/run | HD3 recomputed with numpy from the gm_hd3 bench's window, within 1 dB |
| tests/layout_check.py (`make layout-check`) | `make test` | on the built int1's GDS, with the layer numbers read from the kit's sky130A.lyp: the innermost closed p-tap ring round the input pair, and the one round DAC1's units A and B, holds only that group and its dummies and stands within 3 um of its diffusion; the gate areas of M1 and M2, and of A and B, share their centroid within 5 nm, with a dummy at each row end; every met2 of outp and outn has vss or its own met1 below and vss met2 within 0.35 um on both sides, but for stretches of at most 4 um |
| tests/coupling.py | .ci/run | the coupling of outp and outn to every other net, summed from the capacitance-only extraction of the cmstep run at tt, with the pair outp and np2 read again by an ngspice run of the capacitors alone, within 0.1 % |

The Python checks have their own cases in tests/test_noise_check.py, tests/test_hd3_check.py,
tests/test_coupling.py and tests/test_layout_check.py, which `make test` runs. The layout check's cases write
small GDS files of their own. A failing case of the own tests stays in the suite and is listed in signoff/pending under
cirquil:miss:NAME with its reason. The suite fails when a listed case passes, so the row is dropped as soon as the
case is met.

## 7 Tree

The repository is laid out as in the following table.

| path | holds |
|---|---|
| specs/ | loop specifications, the reference one first, and the centring of its bank and DAC1 on int1 as extracted (generated by `cirquil centre`) |
| src/spec.rs, src/loopfilter/ | the specification reader, impulse invariance, the coefficient solver, the behavioural loop |
| src/gmid/ | the gm/ID sweep decks, wrdata reader, typed tables, lookups and the regeneration check |
| tables/ | committed gm/ID tables, generated by `cirquil gmid` |
| src/sizing/ | step 3, the sizing of int1_gm from the tables and of DAC1 and the bank's switches from their own runs, bias1's sizes, the res_high_po model at each corner, the sizing.toml records |
| src/cells/ | the typed cell descriptions drawn from sizing.toml (int1_gm, dac1, bank1, bias1), their floorplans, the top cell int1, the LEF writer |
| src/layout/ | sky130 layers and rules, device drawers, MiM arrays, guard rings, the router with the summing-node shield, the GDS writer |
| src/checks/ | the project's own checks (saturation, the swing-end cases, cascode gate window, predictions, targets, DAC1 full scale and level table, listed misses) |
| benches/ | ngspice decks run by the sign-off command |
| signoff/ | int1.toml, the locked int1.limits.toml, pending |
| views/ | committed small views (SPICE, LEF), equal to the built ones |
| doc/ | datasheets of the transconductor, the loop and the gm/ID tables, design review table |
| tests/ | own tests, the Python second calculations, test inputs (cases), deliberate test bugs (faults) |

Continuous integration runs `bash .ci/run`.
