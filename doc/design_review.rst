.. ============================================================================
.. design_review.rst -- review findings and what covers them
.. ============================================================================

=============
Design review
=============

1 Findings of the design review
===============================

The design review of the architecture, section 1, lists the failing cases found in the plan before any design
work. Each finding is given below with its failing case, its severity, the fix now in the plan and the test or run
that covers it in this repository. Where the covering test comes with a later step, the step is named and the test
is not built yet. Rows are named as in the locked limits (ugf, dc_gain, hd3, noise, dac_mismatch, mc_yield, idd,
ugf_tuned), and section numbers in the fix column refer to the architecture.

The findings and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 28 9 27 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1, B1, C2
     - The pfet loads held r_out to 117 to 336 kOhm (L of 1 to 4 um), so the DC gain at tt and at ss, -40 C,
       1.62 V was 26 to 38.5 dB against the 40 dB of row dc_gain.
     - blocking
     - pfet loads at L of 4 um or more with res_high_po source degeneration, DAC1 units degenerated behind
       saturated switches and no common-mode correction on the outputs. r_out is budgeted at 312 kOhm per side at
       ss_hot, and a small cross-coupled nfet pair is held in reserve (sections 3.2 and 3.4).
     - int1_gm has the pfet loads M3, M4 with res_high_po source degeneration, and they carry I_D + I_u.
       ``cirquil size`` predicts r_out and 2 Gm1 r_out at every corner from the gm/ID tables and takes the least
       load length (6 um) whose predicted worst gain holds 46.5 dB. ``cirquil prediction`` compares the predicted
       gain with the gm bench at every corner within 1.5 dB, and ``cirquil targets`` requires 46 dB at every corner,
       both in .ci/run. In the CI run of commit 3af83cd the gain lay 0.58 to 0.89 dB above the prediction and was
       48.16 dB at least (ss_hot), and rout was 825.42 kOhm at least (ss_cold) against the 312 kOhm budget. The ac
       bench (row dc_gain) at every corner comes with the top cell int1 and its ac bench, not built yet.
   * - A2, C1
     - Split tails, common-mode sinks and a kit noise factor of about 2 (not 0.75) put the noise at tt at 50 to
       71 nV/rtHz against the 40 nV/rtHz of row noise.
     - blocking
     - One tail at the centre tap of R_deg, so its noise is common mode, paid for by an input common mode of 1.25 V.
       The CMFB acts on the tail, Gm1 is about 200 uS, each pair device has about 100 um2 of gate, and the budget
       uses the kit's noise factors and flicker (sections 3.2 and 3.4).
     - int1_gm has its tail (the fixed M5f and the steered M5c in parallel) at the centre tap of R_deg.
       ``cirquil size`` predicts the input-referred noise at 1 MHz at every corner from the tables' noise factors
       and flicker, and sets Gm1 by the least load ratio whose predicted worst noise keeps room under the 28 nV/rtHz
       target. The own gm_noise bench measures it on the extracted netlist at every corner in .ci/run,
       ``cirquil prediction`` compares it within 15 % and tests/noise_check.py recomputes the printed density from
       the output noise and Gm1 within 2 %. In the CI run of commit 3af83cd the noise was 16.64 to 24.94 nV/rtHz,
       and the prediction lay at most 1.31 % below it. The noise bench of row noise at DAC1 words +1, 0 and -1 comes
       with DAC1, the top cell int1 and its noise bench, not built yet.
   * - A3
     - The Gm1 formula left out the body effect (gmb 143 uS against gm 739 uS at tt), so it gave 125 uS where
       the circuit gives 111 uS and f_u came out 9 % low before trim.
     - serious
     - Gm1 = 1/(2/gm + R_deg (1 + gmb/gm)) with gmb from the gm/ID tables. Nominal C is centred on the extracted
       Gm1 and output parasitics, and the prediction tolerance is 15 % (sections 3.2, 3.5 and 6.2).
     - ``cirquil size`` computes Gm1 = 1/(2/gm + R_eff (1 + gmb/gm)) with gm and gmb from the gm/ID tables at the
       pair's own source voltage, and R_eff is R_deg in parallel with the sense resistors. ``cirquil prediction``
       compares the predicted Gm1 with the gm bench on the extracted netlist at every corner within 15 %, and checks
       that the nominal C_d, centred on the predicted Gm1 at tt, lies within 5 % of the extracted Gm1. In the CI run
       of commit 3af83cd the prediction lay 0.57 to 1.56 % high and the centring 1.47 % off. tests/prediction.rs
       holds the check's cases (a prediction just past 15 % in both signs, one off by a factor of 2, the worst
       corner in both orders, a missing or garbled figure). tests/gmid_check.py compares gmb at one point with a
       separate ngspice .op within 1 %.
   * - A4
     - A bench IREF taken as (1.0 V - V_iref)/R_ref reached only 36 % of its target and moved 30 % over corners,
       because the iref pin sits at 0.59 to 0.69 V.
     - serious
     - An ideal amplifier forces VREF across the bench's res_high_po R_ref, and an ideal CCCS copies that current
       into iref (section 3.2).
     - The op bench (benches/op.sp) draws IREF from this reference and prints iref_ua. .ci/run runs it on the
       extracted netlist at all eight corners with ``signoff sim signoff/int1.toml op --corner NAME``.
   * - A5
     - sympy sampled the direct-branch step at t = 1 and 2 with H(0) = 1/2, which splits LF3 into
       (a3/2)(z^-1 + z^-2).
     - minor
     - The right-continuous step Heaviside(t, 1), or LF3 taken as the digital path a3 z^-1. LF3 is tested on its
       own (section 2.3).
     - tests/coefficients_check.py samples the sympy inverse Laplace transform with Heaviside(t, 1) and fails
       unless LF3 is exactly a3 z^-1 in both its sympy and its scipy path. tests/test_coefficients_check.py tests
       LF3 on its own and shows that the default H(0) = 1/2 splits it into halves at z^-1 and z^-2. The tool's
       own discretisation reads the direct branch once, at the pulse's start (unit test
       direct_branch_reads_the_word_once in src/loopfilter/invariance.rs). ``make test`` runs all three.
   * - B2
     - At DAC1 words +1 and -1 both units hang on one output, so noise on their shared gate line becomes
       differential (51 to 119 nV/rtHz in ngspice).
     - blocking
     - The DAC1 gate line is RC-filtered below 50 kHz. The noise bench runs at words +1, 0 and -1 and reports the
       worst (sections 3.2 and 6.1).
     - dac1 filters its units' gate line through RF and the MOS capacitor MF. ``cirquil size`` measures the pole
       at every corner on the drawn netlist and fails unless it lies below 50 kHz (45.4 kHz at ss_cold, the
       highest, at commit ffb0d39). The noise bench (row noise) at words +1, 0 and -1 comes with the top cell int1
       and its noise bench, not built yet.
   * - B3
     - At ss, -40 C, 1.62 V steering inputs crossing at 0.81 V left both DAC1 switches nearly off, and the
       discharged unit drain gave a data-dependent error of 2 % per period.
     - serious
     - The steering pair is driven between fixed levels with a high crossing point, so one side stays on and the on
       switch stays saturated (section 3.2).
     - The dac1_switch bench (benches/dac1_switch.sp) toggles both units at 64 MHz at tt and ss_cold in .ci/run and
       prints the x1 charge of a period just after a change against a held one, the delay that explains most of
       it and the part that does not cancel between the two directions (datasheet, section 14.5). The switches'
       gates swing between vss and VSW from inverters supplied from VSW, whose pfets sit in an n-well on VSW. In
       the CI run of commit ffb0d39 a changed period is 10.5 % short at tt and 10.1 % at ss_cold, almost all of it
       a delay of 0.78 and 0.72 ns, and the part that does not cancel is -0.52 % and -0.81 %. No limit applies to
       these figures.
   * - B4, C3
     - At ss_hot and ff_cold the capacitance factors needed (0.74 and 1.43) fell outside the 4-bit trim range of
       0.77 to 1.37, and its step of 0.04 left up to +-2.6 %.
     - minor (stretch row ugf_tuned)
     - A 5-bit trim over 0.70 to 1.47 with a step of at most 0.025. The search ends on the nearer bracketing code
       (section 3.5).
     - ``cirquil size`` sizes a 5-bit trim on each side to vss over 0.70 to 1.47 of C_d with a step of 0.0248, and
       fails unless the factor that each corner needs (its predicted Gm1 over the MiM corner's capacitance, relative
       to tt) lies within that range. At commit 3af83cd the factors ran from 0.744 (ff_hot_1v62) to 1.377 (ff_cold).
       bank1 draws the trim as 1, 2, 4, 8 and 16 equal units on each output, and ``cirquil size`` fails when the
       drawn range, 0.696 to 1.4665 of C_d for the bank alone, does not cover the factors recomputed with the
       unit's own cap corners (0.736 to 1.393 at commit b570068), and its unit test ``range_fails_just_outside``
       (src/sizing/bank.rs) holds that check. On the extracted int1 the trim_tt bench finds the code at tt
       (finding E5). In the first drawing it was 0, so the range below tt was used up. Since the centring of
       commit 8d56c1a it is 12.37 with a step of 0.02485 of C_d (finding F3), and ``cirquil centring`` requires it
       within two codes of 12 in .ci/run. The ac bench with the trim search (rows ugf and ugf_tuned) is not built
       yet.
   * - B5
     - Three error paths failed. idd printed as i(vdd) was negative and failed its maximum. An mc sample that lost
       its f_u measure voided the run instead of counting as 0. The no-loop-delay patch set a3 = 0, which a later
       beta/a3 would divide by.
     - serious
     - idd is printed as -i(vdd). The search measures are listed under may_fail and abe_pass is 0 when one is
       missing. The patched coefficient chain stays finite (sections 2.3 and 6.1).
     - The op bench prints idd_ua as -i(vdd) in uA, and .ci/run runs it at all eight corners. The fault
       no_loop_delay (tests/faults/no_loop_delay.patch) is a [[fault]] of signoff/int1.toml. Under it the tool
       solves a3 = 0 and still writes finite coefficients, because nothing in the coefficient chain divides by
       a3, and the Python check then fails on a3. The behavioural run, which needs HTC2 = beta / a3, refuses
       a3 = 0 with a message (unit test run_refuses_no_delay_and_zero_a3). The mc part comes with the mc bench,
       not built yet.
   * - C4
     - With c1 = 0.5 the integrator 1 state peaked at 1.32 to 1.68 of full scale at -3 to 0 dBFS, which is
       +-0.25 V per side against a budget of +-0.20 V.
     - serious
     - c1 = 0.35 (d2 = 1.857, a2 = 0.875), V_FS = 0.25 V and a swing of +-0.15 V per side (sections 2.2 and 3.1).
     - ``cirquil loop specs/reference.toml`` (run in ``make test``) gives an x1 peak of 1.188 of full scale at
       0 dBFS, 0.1485 V per side at V_FS = 0.25 V (commit 11f2ad1), and fails above the specification's swing.
       Finding E1 (section 3) lowered V_FS to 0.15 V and the swing to +-0.09 V per side, where the same peak is
       0.0891 V (commit 5a1f885). tests/loop_swing.rs moves the tone across the band. At 5 % of the band and
       0 dBFS the peak is 1.205 of full scale (0.0904 V per side), which is listed as the miss
       loop_swing_5pct_0dbfs. The ac bench at the swing ends comes with the top cell int1 and its ac bench,
       not built yet.
   * - A6
     - An mc bench that prints abe_pass alone is refused by signoff when all 40 samples pass, because a 0/1 figure
       needs an analog figure beside it.
     - serious
     - The mc bench prints its ugf error, DC gain, unit error and trim code beside abe_pass (section 6.1).
     - The mc bench (row mc_yield). It comes with the mc bench, not built yet.
   * - A7
     - signoff judges every value printed under a figure's name, so a trim search printing ugf_error_pct at each
       step was judged at -37.5 % although it ended at -2.3 %.
     - serious
     - Intermediate measures get other names, and each figure is printed once at the end (section 6.1).
     - The ac and mc benches. They come with the ac and mc benches, not built yet.
   * - A8
     - The kit scales mismatch by mult and not by m, so a DAC1 Monte Carlo with m = 4 read a sigma of 0.98 %
       where mult = 4 gives 0.49 % and four separate devices 0.40 %.
     - serious
     - Devices are written with m for current and mult for mismatch. The Monte Carlo models each finger as drawn
       (section 5).
     - The SPICE writer writes every multi-finger device with m and mult both equal to the finger count, and test
       ``subcircuit_has_ports_and_devices`` in tests/views.rs checks it. The DAC1 sizing's Monte Carlo
       (src/sizing/dac1.rs, ``mc_deck``) writes each candidate unit the same way, with its degeneration as
       separate pieces, and compares the chosen unit's sigma with a Pelgrom estimate from the kit's matching
       constants, which scale the threshold mismatch by W L mult, within 30 % (0.345 % against 0.351 % at commit
       ffb0d39). Its own cases (unit tests in src/sizing/dac1.rs) hold the least-area pick in both orders and just
       past 0.35 %, a missing or garbled Monte Carlo output, the Pelgrom agreement just past 30 % in both senses
       and a Pelgrom figure by hand. The dac bench of row dac_mismatch on int1 is not built yet.
   * - A9
     - The kit's models are binned by finger width (a pfet_01v8 at L = 8 um has an Early voltage of 171 V with
       5 um fingers and 29 V with 10 um fingers), so a table taken at one width mis-sizes another.
     - serious
     - gm/ID tables per finger width, and the generator draws the width that the tables assumed (section 3.4).
     - The gm/ID tables of step 2 (tables/sky130A/) are swept at one finger width per device (nfet_01v8 at 5 um,
       pfet_01v8 at 4 um), and a lookup at another width fails (test ``untabled_width_or_device_fails`` in
       tests/gmid.rs). ``cirquil size`` sizes every device in fingers of those widths, and the generator draws
       int1_gm from sizing.toml at the same widths, with no size constant of its own. ``Cell::check`` refuses a
       row of another size. The ac bench (row dc_gain) comes with the top cell int1 and its ac bench, not built
       yet.
   * - A10
     - With gmb ignored, I_u was 37.5 uA against a Gm1 V_FS of 33.7 uA, so a1/b1 was 1.11, and trimming Gm1/C1
       does not correct I_FS/Gm1.
     - serious
     - I_u is sized from the simulated Gm1, and an own check holds I_FS/(Gm1 V_FS) within 3 % at each corner
       (sections 3.5 and 6.2).
     - ``cirquil size`` sets I_u from the Gm1 that the gm bench gives for the sized int1_gm netlist at tt
       (finding E2, 2.2686 IREF at commit ffb0d39), and every bench of int1_gm sinks that current from each output
       with a copy of the bench reference until int1 is drawn. The dac1_fs bench (benches/dac1_fs.sp) runs int1_gm
       and dac1 with the outputs held at every corner in .ci/run, and ``cirquil fullscale`` requires I_FS/(Gm1
       V_FS) within 3 % of a1/b1 and the sign of x1's change at words +1 and -1 at every corner, and compares the
       figure at tt with IREF times the copy ratio over Gm1 V_FS within 1 %. Its cases (src/checks/fullscale.rs)
       hold a ratio just past 3 % on both sides, a swapped sense, the worst corner in both orders, a missing or
       garbled figure and a factor of 2 in the hand calculation.
   * - A11
     - In the first revision the uncascoded pair at L = 2 um (V_A about 15 V) set the output conductance, and a
       schematic check gave 38 to 39.6 dB at 1.62 V, 85 C.
     - blocking
     - nfet cascodes on the pair (gate near 1.5 V), an input common mode of 1.25 V and an output common mode of
       1.10 V with weak-inversion CMFB pairs. The same check then gave 47 to 61 dB (sections 3.1, 3.2 and 3.4).
     - int1_gm has the cascodes M1c, M2c on the input pair. ``cirquil saturation --corner NAME`` and
       tests/saturation.rs check every transistor of int1_gm saturated at the op bench's operating point at tt and
       ss_cold, and tests/swing.rs at both swing ends at every corner. The gm bench (benches/gm.sp) prints the
       estimate 2 Gm1 rout at every corner in .ci/run (48.16 to 57.64 dB on the extracted netlist in the CI run of
       commit 3af83cd), and tests/benches.rs checks its arithmetic on a stand-in of known Gm1 and rout. The ac bench
       (row dc_gain) at every corner comes with the top cell int1 and its ac bench, not built yet.
   * - C5
     - signoff loads the whole model library in about 9 s for each of about 130 ngspice runs, and the fault copies
       rebuilt the tables, so CI took about 55 min against its 60.
     - serious
     - The tables are committed and reused by input, the tool's own runs load only the continuous models (0.2 s),
       and the budget is 44 min. Each CI run prints its stage times (sections 5 and 7).
     - .ci/run prints the time of every stage. The gm/ID tables are committed under tables/, their sweeps load
       only the continuous models, and a table made with another sweep is refused (test
       ``table_of_another_sweep_kit_or_batch_is_refused`` in tests/gmid.rs). No fault rebuilds them. `make test`
       regenerates all 45 batches and compares them with the committed tables (gm/ID datasheet, section 4).

2 Findings of the review of the revision
========================================

The design review of the architecture, section 2, lists the findings of a review of the plan as revised after the
first drawn cell, made with small ngspice runs of that cell's netlists. Each finding is given below in the form of
the first table, with the test or run that now covers it. Section numbers in the fix column refer to the
architecture.

The findings of the review of the revision and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 28 9 27 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - At the swing ends at tt, sf, fs and ff, -40 C, 1.98 V with 21 uA pulled from each output, a stack fed from
       IREF and sized for the resistor's current gave the same cascode gate level (margin change -4 to +19 mV),
       so the cascode at the low output stayed 9 to 50 mV short of its 50 mV margin.
     - serious
     - The fault is the gate level, not its supply tracking. The gate comes from a replica of the pair and
       cascode (section 3.2).
     - int1_gm takes the cascode gate from the replica cascode M22 and RSH on the pair's source common mode, which
       RX1 and RX2 sense, so the pair's drain follows its source. tests/swing.rs (``swing_tt`` to ``swing_fs``,
       one test a corner) runs in ``make test`` at every corner at both swing ends, with the 21 uA disturbance
       pushed, off and pulled and I_u sunk from each output, and requires 50 mV of margin on every transistor. The
       eight swing_pull misses of the first cell are no longer listed.
   * - D2
     - At ss, -40 C, 1.62 V the cascode gate sat 46 to 58 mV below VDD against a pfet VDS,sat of 163 mV, so the
       feed ran in triode and delivered 7.1 of 16.7 uA. Lowering the gate is bounded by the pair's 80 mV margin at
       ff, 85 C, 1.62 V.
     - serious
     - A wide weak-inversion pfet feed and a replica bias, with the window checked in one sweep at both corners.
       If no window exists, c1 is lowered in step 1 and no margin is eased (section 3.2).
     - ``cirquil size`` sizes the feed M21 at gm/ID 17 /V (33 fingers at L = 1 um), so that it stays saturated 0.1 V
       below vdd with the cascode gate at ss_cold. tests/swing.rs (``swing_ss_cold`` and ``swing_ff_hot_1v62``)
       judges the window in ``make test`` at ss_cold and ff_hot_1v62 on its runs at both swing ends, with the
       disturbance pushed, off and pulled, and gives the room below and above the gate and the common window
       (int1_gm datasheet, section 11).
   * - D3
     - With a pole at node Y the common-mode overshoot at tt with 4.45 pF per output rose from 43 % to 53, 66 and
       80 % with 0.5, 2 and 10 pF at Y. Capacitance alone gave 7.6 to 10.1 % on the schematic and more after
       extraction.
     - serious
     - No pole at node Y. A fixed tail source carries most of the tail current, and the CMFB steers a smaller part
       through a Y-to-tail mirror of small ratio, sized at code 0 (section 3.2).
     - int1_gm has the fixed tail M5f (about 60 % of the tail current) and the steered M5c, a Y-to-tail mirror of
       ratio 4, with 9.502 pF of the code 0 capacitance fixed to vss on each output. The cmstep bench runs at trim
       codes 0 and 31 at every corner on the extracted netlist in .ci/run, and ``cirquil targets`` requires at most
       10 % overshoot at both codes. In the CI run of commit 3af83cd the overshoot was 3.65 to 5.74 % (3.34 to 5.40 %
       in that of 39d79be, whose drawing has no dummy resistor pieces) at code 0
       and 0 at code 31.

Some of the revision is not covered yet. DAC1 is not drawn, so the tests of D1 and D2 and the cmstep bench sink
I_u with bench current sources, and the cmstep bench of D3 uses bench capacitors of the sized values until the bank
is drawn. The common-mode error under the block's mismatch, from Monte Carlo, comes with the mc bench, not built
yet.

3 Findings of the review of the DAC1, bank and int1 revision
============================================================

The design review of the architecture, section 3, lists the findings of a review of the plan as revised after the
sized int1_gm. They are given below in the form of the first table.

The findings and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 28 9 27 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - With full-scale input (1.25 V +- 0.125 V) at ff, 85 C, 1.62 V and the outputs at a swing end, M1's source
       rose 83 mV while the replica held the cascode gate, and M1 fell 66, 47 and 25 mV short of its 50 mV margin
       (disturbance pushed, off and pulled). At ss, -40 C, 1.62 V it fell 39 to 13 mV short.
     - serious
     - The window sweep and the saturation test set the inputs at rest and at full scale in both polarities. The
       sizing's own levers come first, then a lower V_FS in step 1, and no margin is eased (section 3.2).
     - tests/swing.rs (``swing_tt`` to ``swing_fs``, with the window at ss_cold and ff_hot_1v62 on the same
       runs) runs 18 cases at each corner (the inputs at rest and at full scale in both polarities, 1.25 V +-
       V_FS/2 on each side, crossed with both swing ends and the disturbance pushed, off and pulled), built by
       src/checks/cases.rs from specs/reference.toml. With V_FS = 0.25 V no lever of the sizing closed the window
       (int1_gm datasheet, section 11), so V_FS is 0.15 V, the output swing +-0.09 V per side and I_u
       2.2975 IREF, and ``cirquil size`` places the pair's drain 0.281 V above its source common mode. Every case
       passes at every corner, with the least margin of 1 mV (M10, M13) at ff_hot_1v62 and 5 to 6 mV (M5c at fs,
       M1 at ss_hot), and the window is 63 mV wide at ss_cold and 25 mV at ff_hot_1v62. Since commit 956b54d the
       cases run on int1 with DAC1 at word 0 in place of the bench sinks, and DAC1's and bias1's transistors are
       judged too. The CMFB pairs M10 and M13 then fall 0.1 to 0.2 mV short at ff_hot_1v62 with the disturbance
       pulled, in six cases listed under cirquil:miss (datasheet, section 12).
   * - E2
     - I_u was copied at 3.9588 IREF from the predicted Gm1 (158.4 uS) where the drawn cell gave 156.1 uS, so
       I_FS/(Gm1 V_FS) was 1.014 at tt and 1.033 at ss, 85 C, 1.62 V, past 3 % before the mirror's own error.
     - serious
     - The copy ratio comes from the simulated Gm1 of the sized netlist at tt, and the corners then span 0.981 to
       1.019 (section 3.6).
     - ``cirquil size`` (src/sizing/dac1.rs and src/sizing/mod.rs) runs the gm bench on the sized int1_gm netlist
       at tt and sets I_u = (a1/b1) Gm1 V_FS over the bench's IREF until the ratio settles, then predicts int1_gm
       again at that ratio and repeats the run should a device move, and fails if int1_gm does not settle in
       three runs. At commit ffb0d39 Gm1 is 151.24 uS and the ratio 2.2686 (the prediction gave 2.2975). The
       reference resistor of dac1 is tuned on the drawn netlist so that the units carry that current at tt.
       ``cirquil fullscale`` in .ci/run reads the dac1_fs runs on the extracted netlists at every corner, where
       the ratio spans 0.98334 (ff_cold) to 1.016 (ss_hot) in the CI run of commit ffb0d39 (datasheet, section
       14.4). On int1 extracted with wire resistance, Gm1 falls about 7 % at every corner, and ``cirquil fullscale
       --bench op`` finds the ratio 1.0119 (ss_cold) to 1.0585 (ff_hot_1v62) on the cells of commit b570068, past
       3 % at seven corners, which are listed under cirquil:miss (datasheet, section 14.4). The copy ratio is still
       set on the Gm1 of the schematic netlist.
   * - E4
     - The DAC1 switch window was sized at an output of 0.95 V, but the swing test reaches 0.906 V with 21 uA
       pulled, which takes 44 mV from the top of the window.
     - minor
     - The window is sized at the lowest output of the swing test, and DAC1 joins the saturation test (sections
       3.2 and 3.6).
     - tests/swing.rs runs, at every corner after the 18 swing cases, DAC1 with int1_gm at words +1, 0 and -1 with
       both outputs held at the lowest and at the highest output that those cases reach at that corner (0.966 V
       at ss_hot is the lowest at V_FS = 0.15 V), and requires the sinks and the steering switches to keep 50 mV
       over vdsat. It prints the room below VSW (the sinks, 145 mV at least, at ss_hot) and above it (the on
       switches, 281 mV at least), and the window at ss_cold (487 mV) and ff_hot_1v62 (433 mV), at commit
       ffb0d39. DAC1's bias devices form one case a corner, with 58 mV of room at least (MK at ss_cold).
   * - E3
     - At measured rates (75 s of core time per hd3 run, 21 s per other run) the int1 benches, 80 Monte Carlo runs,
       the faults and the int1_gm benches beside them came to about 58 to 60 min on two cores.
     - serious
     - No bench runs twice. ``signoff run -j 2`` runs the specification's benches and the own checks read its
       report and run folders, int1 benches replace the int1_gm ones, and at least 10 min are kept in hand
       (section 7).
     - .ci/run has no op stage of its own. ``signoff run -j 2`` runs the op bench on int1 at every corner for the
       stretch row idd, and the stage opruns reads each corner's figures from signoff's run folder
       (build/signoff/int1/spec/op) into build/ci, where ``cirquil fullscale --bench op`` reads them. The swing
       and cmstep benches moved to int1 and run once each, with ``signoff sim``, as no row of the specification
       uses them. The gm, gm_noise and gm_hd3 benches still run on int1_gm alone, until the hd3 and noise benches of
       int1 replace them. Every CI run prints its stage times.
   * - E5
     - The nominal C_d was said to fall between codes 11 and 12, but the bank alone gives 7.07 pF at code 12, and
       the cell's output capacitance moves the code lower.
     - minor
     - The code at tt is read from the extracted int1 (section 3.7).
     - The trim_tt bench (benches/trim_tt.sp) runs at tt on int1 extracted with wire resistance. It holds the
       outputs at DC through inductors, reads C_d at codes 0 and 31 from the impedance at f_u, and prints the code
       whose Gm1/(2 pi C_d) lies nearest f_u. In the design-study run of commit b570068 the code at tt was 0 (C_d
       6.274 pF at code 0 and 11.489 pF at code 31, Gm1 140.43 uS), so the trim kept no code below tt. Its first
       operating point, which had failed gmin stepping in the CI run of commit a3e24af, converges directly since
       the shunt of commit d390673 (datasheet, section 17.3), and .ci/run runs the bench at tt again.
       ``cirquil centre`` centres the bank on its runs and the op runs (finding F3), and ``cirquil centring``
       requires the code at tt within two codes of 12 in .ci/run. At commit 8d56c1a the code is 12.37 (C_d
       4.5606 pF at code 0 and 9.6331 pF at code 31, Gm1 147.49 uS, datasheet, section 17.4). tests/benches.rs
       checks the bench on stand-ins of known capacitance, with the code inside the trim and at both of its
       ends.
   * - E7
     - The summing node was not shielded inside int1_gm, where outp and outn ran as met3 tracks beside other nets.
     - minor
     - outp and outn run on met2 over a grounded met1 plane with grounded neighbours inside int1_gm, and the own
       KLayout check confirms the shield (section 4).
     - The router (src/layout/route.rs) runs outp and outn of int1_gm, dac1 and bank1 as met2 lines at the top
       of the channel, each between grounded met2 lines over a met1 plane tied to vss, and int1 joins the lines
       across the parts (datasheet, section 16.2). Every column of outp and outn in every part has a grounded met2
       column on either side, and grounded met1 below it wherever other nets' met1 leaves room
       (src/layout/underlay.rs). bank1's MiM array gives the risers of its cross units guards and a vss met1 strip
       of their own (src/layout/mim.rs). tests/layout_check.py walks every met2 of outp and outn on the built int1
       and fails any stretch of more than 4 um without vss met1 (or the net's own) below and vss met2 within
       0.35 um on both sides. At commit 76873e9 the longest is 3.775 um, where a column crosses a stack of seven
       straps of other nets, which no met1 can avoid. The check's cases include a stretch 5 nm past the limit, a
       column without a guard and a foreign wire in a guard line. The coupling of outp and outn to every other net
       fell from 1,183 and 1,211 fF to 1,139 and 1,166 fF (section 16.2), and .ci/run prints it from the cmstep
       run at tt. The route, underlay and MiM tests check the geometry, and tests/views.rs the pins.

4 Second review of the plan
===========================

A second review of the plan, filed as the issue "Cases from a second review of the plan", found four further cases
by reading the plan and the specification. Each is given below with what was found, its status and the rule or fix
that closes it. Case 1 was simulated on the built cell. Cases 2 to 4 concerned parts that were not built, so they
were judged by reading the plan. Case 2 is now covered by the sizing and the cmstep bench, and the pending rows
named in the last column hold cases 3 and 4 open.

The cases of the second review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 22 38

   * - case
     - what was found
     - status
     - rule or fix
   * - 1
     - The CMFB pairs saturate within the output swing, so the common mode is no longer controlled at full swing.
     - Held for int1_gm as first drawn (commit c3ccb57). The swing bench (benches/swing.sp, outputs free at
       +-0.15 V per side, 21 uA of common-mode disturbance per output) on its extracted netlist at ss_cold gave a
       common-mode shift of 84.9 mV from rest and a high output of 1.352 V. Fixed in commit ee9a57c.
     - Each CMFB pair has two tail devices whose sources are joined through 15.6 kOhm of res_high_po, so the pair
       stays linear beyond +-0.15 V. The tails take their bias from a copy of the load bias. The swing bench runs
       at every corner in .ci/run, and the datasheet gives its figures.
   * - 2
     - At trim code 0 only the floating capacitors remain, so the CMFB loop has no dominant pole and no bench tests
       its stability.
     - Sized. ``cirquil size`` places 96 % of the code 0 capacitance from each output to vss (9.502 pF per side,
       0.198 pF floating), and the CMFB steers only part of the tail (review finding D3). The cmstep bench
       (benches/cmstep.sp) runs at codes 0 and 31 at every corner on the extracted netlist with the sized values as
       bench capacitors. In the CI run of commit 3af83cd the overshoot was 3.65 to 5.74 % (3.34 to 5.40 % in that of
       39d79be, whose drawing has no dummy resistor pieces) at code 0 and 0 at
       code 31.
     - Part of the fixed integrating capacitance goes from each output to vss, sized for common-mode phase margin
       at code 0. A common-mode step transient with the CMFB closed runs at codes 0 and 31 at every corner, and
       ``cirquil targets`` requires at most 10 % at both. The pending rows cirquil:step:sizing:cm_capacitance and
       cirquil:step:benches:cm_step are dropped. Since commit 956b54d the cmstep bench runs on int1 with its drawn
       bank (24 units of 0.34 pF to vss on each side), the code set on the trim ports. On int1 extracted with wire
       resistance, in a design-study run on the cells of commit b570068, the overshoot is 3.43 to 7.18 % at code 0
       (ss_cold the most) and 0 at code 31 (datasheet, section 13). .ci/run runs the bench on int1 extracted with
       capacitances only, because each corner takes about 20 minutes of ngspice with wire resistance.
   * - 3
     - A fresh trim search in every run absorbs the drift with supply and temperature that a part trimmed once
       would show, so the benches hide it.
     - not built yet
     - The ac bench searches the code at 1.80 V and 27 C with the run's process and passives and holds it. It then
       sets the run's supply and temperature and reports f_u there (pending row cirquil:step:benches:ac_trim_hold).
       This replaces the search within every run of the architecture, section 3.5.
   * - 4
     - The polarity of the DAC1 inputs is not defined, so the sign of the feedback is left open.
     - not built yet
     - The DAC1 level table gives the logic levels of dac_a and dac_b (1 sinks from outn). The DAC1 full-scale check
       drives the ports and tests the sign of the change in x1 (pending rows cirquil:step:generator:dac1_polarity
       and cirquil:step:benches:dac1_sign).

5 Findings of the review of the centring and CI revision
=======================================================

The design review of the architecture, section 5, lists the findings of a review of the plan as revised after the
first drawing of int1 (centring on the extraction, the extracted operating point, the layout check and the CI
budget). Findings F1 to F4 are given below in the form of the first table.

The findings and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 28 9 27 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - 16 hd3 transients of 8,000 steps on the extracted int1, with the stages before signoff at 23.1 min on two
       cores, would leave about 4 min of the 60 in hand, and the ac bench was counted as 24 runs where section 6.1
       runs up to 32.
     - serious
     - Short hd3 from the operating point, the stages before signoff budgeted at their measured time less the
       replaced int1_gm benches, ac counted as 32 runs, CI measured on two cores once the operating point converges
       and before the next bench is added (section 7).
     - The operating point of int1 with wire resistance converges without gmin or source stepping at every corner
       since commit d390673 (a shunt of 1e12 Ohm with KLU, and node sets at vcm where the outputs are free,
       datasheet section 17.3). On the same netlists the op bench takes 14.3 to 16.4 s a corner with the shunt,
       where without it the run at ff_hot_1v62 took 91 s and those at ff_cold, sf and fs found no operating point
       in 20 minutes of CPU. .ci/run prints its stage times. The CI run of commit ba5c478 on a clean clone, on
       two cores under ``env -i`` with an empty HOME, took 678 s in all, of which ``signoff run`` took 125 s
       (drc, lvs, pex, lef, the op bench at eight corners and the fault). The CI run of commit 76873e9 under the
       same conditions, with the layout check in ``make test``, the coupling stage and the faults no_guard_ring
       and shorted_cmfb, took 709 s, of which ``signoff run`` took 167 s (its faults 72 s). The short hd3 bench
       comes with the hd3 bench of int1, not built yet.
   * - F2
     - The block's outer ring also encloses the input pair, so a check that some closed guard ring encloses the
       pair still passes with the pair's own ring removed, and the fault no_guard_ring goes uncaught.
     - serious
     - The check finds the innermost closed p-tap ring round the pair and round DAC1's units, and requires it to
       hold only that group and its dummies within a set distance of the group's diffusion (section 4).
     - tests/layout_check.py (``make layout-check``, run by ``make test`` on the built int1) finds the innermost
       closed p-tap ring whose hole holds every gate of the group, and fails when it holds another gate or stands
       more than 3 um from the group's diffusion (datasheet, section 16.4). Its cases in
       tests/test_layout_check.py include a layout whose only ring is the block ring, which fails with 14 foreign
       gates for the pair and 10 for DAC1's units, a cut ring and a ring that also holds a foreign device. The fault
       no_guard_ring (tests/faults/no_guard_ring.patch) leaves the pair's ring out of int1_gm's drawing, and
       ``signoff run`` finds the check failing on it: the innermost ring is then int1_gm's outer ring, with 959
       foreign gates, 241 um from the pair. The drawn int1 passes at commit 76873e9. DAC1's unit row held the
       reference MR and its copy MK between its halves until then, which this rule refuses, so they stand in a ring
       of their own.
   * - F3
     - Centring that changes only the fixed units keeps the step at 0.168 pF of C_d per code while C_d at tt falls
       to 6.27 pF, 2.7 % of C_d at tt and 3.3 % at code 5, past the plan's 0.025.
     - minor
     - The centring step resizes the unit capacitor with the fixed units, keeping the step at most 0.025 of the
       centred C_d (section 3.8).
     - ``cirquil centre`` (src/sizing/centring.rs) sizes the unit so one code moves C_d by 0.0248 of Gm1/(2 pi f_u)
       with the trim's measured share, and fails past 0.025. ``cirquil centring`` (src/checks/centring.rs) requires
       the step at most 0.025 of C_d on the trim_tt run in .ci/run. Its unit tests take a step of 0.0249 and one of
       0.0251, codes 0.01 inside and outside two codes on each side, and missing or garbled runs. At commit 8d56c1a
       the unit is 12.68 um (0.32922 pF) and the step 0.02485 of C_d, from three passes (datasheet, section 17.4).
   * - F4
     - Centring takes the code-0 common-mode load from about 12.5 to 8.5 pF on each output, and with the CMFB of
       the first drawing the overshoot at ff_cold, code 0, rises from about 10 % to about 17 %.
     - minor
     - The CMFB is sized on the centred fixed units and the extracted cell capacitance, and the centring loop ends
       only when the code-0 common-mode step holds its target at every corner (section 3.8).
     - On the bank of the first centring pass the CMFB of the first drawing overshot 12.20 to 17.40 % at code 0
       (ss_cold the most, capacitance-only extraction, design-study run). The Y-to-tail ratio is now 3, with a
       diode of four fingers (src/sizing/int1_gm.rs), and at commit 8d56c1a the overshoot is 4.68 to 7.60 % at
       code 0 and 0 at code 31 (-0.0097 % at tt, datasheet section 13). The cmstep bench runs at every corner in
       .ci/run on the capacitance-only extraction, and ``cirquil targets`` requires at most 10 % at both codes.
