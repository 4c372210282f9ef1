# Cirquil

Cirquil turns a continuous-time sigma-delta loop specification into a sized, drawn and signed-off gm-C integrator
front end on SKY130 1.8 V devices (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po). It is a Rust crate, library and
binary, that writes each cell's SPICE subcircuit, GDS (through gds21) and LEF (through lef21) from one typed cell
description, and runs ngspice, Magic, netgen and KLayout as subprocesses.

## 1 Set-up

The project is built and tested with two commands from the repository root.

    make          # builds the tool and every view of the reference design into build/
    make test     # the test command: loop coefficients, their Python check, the loop run, the gm/ID table
                  # regeneration and second calculations, and the crate's tests

The following tools must be on the machine.

| tool | use |
|---|---|
| Rust (cargo) | builds the tool; crates gds21 0.2.0, lef21 0.2.0, toml and serde from crates.io |
| ngspice 45 | the tool's own simulations and the benches |
| Magic, netgen, KLayout | extraction, LVS and DRC, run by the sign-off command |
| sky130A under $PDK_ROOT | models and technology files; layer numbers and rules are read from it |
| `signoff` | the project's sign-off command |
| Python 3.11 | the coefficient check, with scipy and sympy at the versions of tests/requirements.txt, and the gm/ID table check |

The crates gds21 and lef21 are used at the versions named above, which crates.io serves.

## 2 Sign-off

`signoff run signoff/int1.toml` judges what `make` has built: DRC, LVS, extraction, the LEF abstract, the committed
views and the specification rows on the extracted netlist. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, step, cell and
fault of the specification that is not met or not built yet. The specification itself is the locked file
signoff/int1.limits.toml.

While designing, a single bench runs with `signoff sim signoff/int1.toml BENCH --corner NAME`. The benches are
listed in the following table.

| bench | figures | use |
|---|---|---|
| op | idd_ua, iref_ua | supply current and reference current, outputs held at 1.10 V |
| gm | gm1_us, rout_kohm, gain_est_db | transconductance, output resistance per side and 2 Gm1 r_out |
| swing | cm_rest_mv, cm_shift_mv, out_high_v, out_low_v | output common mode with the outputs free at the swing ends |
| cmstep | cm_step_mv, cm_overshoot_pct | common-mode loop step response with 4.45 pF per output |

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

## 5 Own checks

The project's own checks run in `make test`. `cirquil saturation --corner NAME` checks that every transistor of
int1_gm keeps its drain-source voltage 50 mV above saturation (0.1 V in weak inversion) at a bench's operating
point, with the corners read from the locked limits. A failing case of the own tests stays in the suite and is
listed in signoff/pending under cirquil:miss:NAME with its reason. The suite fails when a listed case passes, so
the row is dropped as soon as the case is met.

## 6 Tree

The repository is laid out as in the following table.

| path | holds |
|---|---|
| specs/ | loop specifications, the reference one first |
| src/spec.rs, src/loopfilter/ | the specification reader, impulse invariance, the coefficient solver, the behavioural loop |
| src/gmid/ | the gm/ID sweep decks, wrdata reader, typed tables, lookups and the regeneration check |
| tables/ | committed gm/ID tables, generated by `cirquil gmid` |
| src/cells/ | the typed cell descriptions and their floorplans, the LEF writer |
| src/layout/ | sky130 layers and rules, device drawers, guard rings, the router, the GDS writer |
| src/checks/ | the project's own checks |
| benches/ | ngspice decks run by the sign-off command |
| signoff/ | int1.toml, the locked int1.limits.toml, pending |
| views/ | committed small views (SPICE, LEF), equal to the built ones |
| doc/ | datasheets of the transconductor, the loop and the gm/ID tables, design review table |
| tests/ | own test inputs (cases), files from elsewhere (fixtures), deliberate test bugs (faults) |

Continuous integration runs `bash .ci/run`.
