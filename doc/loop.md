# Loop datasheet

The loop filter of the reference modulator is the second-order, OSR-16 loop with truncation error shaping of the
reference paper (A multibit continuous-time sigma-delta modulator with truncation error shaping and cancellation,
section II), scaled to a 2 MHz band and a 64 MHz clock. Step 1 of the flow, `cirquil coefficients`, turns the loop
specification specs/reference.toml into the continuous-time coefficients by the impulse-invariant transformation,
and `cirquil loop` runs the loop as an ideal discrete-time model. The coefficients fix the integrator 1 target f_u
that every later step sizes to.

## 1 Loop

The loop is read with time normalised to Ts as follows.

    x1 = (c1 / s) (b1 u - a1 v1)
    x2 = (c2 / s) (x1 - a2 v2)
    y  = (1 + d2) x2 - a3 v3 z^-1

All three DACs are NRZ and the whole loop carries one cycle of excess delay (e^-s). The specification's values are
given in the following table.

| quantity | value |
|---|---|
| fs, band, OSR | 64 MHz, 2 MHz, 16 |
| NTF | (1 - z^-1)^2 |
| loop delay | 1 cycle, NRZ DACs |
| quantizer | 33 levels |
| DAC1, DAC2, DAC3 | 3 levels, 9 + 4 levels, 33 + 8 levels |
| a1, b1, c1, c2 | 1, 1, 0.35, 1 (chosen) |
| V_FS | 0.15 V peak differential |
| integrator 1 swing | +-0.09 V per side around VCM |

A specification that does not parse stops the command with the file, the line and the key. An unknown key, a
missing key, an OSR that does not equal fs / (2 band), an NTF of the wrong length and a DAC pulse other than NRZ
are refused the same way.

## 2 Coefficients

Each branch from a DAC word to the quantizer input is a unit-gain state space (1/s^2, 1/s and the direct gain). It
is discretised exactly by equation 3 of the reference paper, section II.A. The state response to the DAC pulse is
taken with the matrix exponential of the augmented matrix [[A, B], [0, 0]] over the pulse window, the pulse being
delayed by the loop delay. The free response after the pulse gives the denominator det(I - e^A z^-1). The pulse
window is general (start and end within the cycle), and the direct branch reads its word at the window's start
only, as the right-continuous pulse does. The gains alpha, beta and a3 are solved by least squares from the
cross-multiplied numerators of the branch sum and LF_DT = (1 - NTF) / NTF. A residual above 1e-9 stops the run,
and d2 and a2 then follow from equations 18 and 19.

The values below were printed by `cirquil coefficients specs/reference.toml` at commit 11f2ad1. They are given in
the following table.

| coefficient | value | origin |
|---|---|---|
| alpha | 1.0000 | solved, a1 c1 c2 (1 + d2) |
| beta | 2.5000 | solved, a2 c2 (1 + d2) |
| d2 | 1.8571 | alpha / (a1 c1 c2) - 1 |
| a2 | 0.8750 | beta / (c2 (1 + d2)) |
| a3 | 2.0000 | solved |
| HTC1 | 0.2000 (1 - z^-2) | equation 10 |
| HTC3 | 2.0000 (1 - z^-1) | equation 12 |
| Gm1 / C1 | 22.4 Mrad/s | b1 c1 fs |
| f_u | 3.5651 MHz | Gm1 / (2 pi C1) |

The polynomial check multiplies out the numerators of NTF_ET1 = HTC1 LF2 - HT1 LF1 (equation 5) and NTF_ET3 =
HTC3 z^-1 - HT3 LF3 (equation 7), and fails unless every coefficient lies within 1e-12 of zero. The largest
coefficient was 0 in both at commit 11f2ad1. The impulse response of the solved loop is 0, 2, 3, 4, 5, ... sample
by sample, equal to that of LF_DT, and a unit test holds it to 1e-11.

## 3 Behavioural run

`cirquil loop` runs the loop as an ideal discrete-time model. The integrators and the input sine are one linear
system, advanced exactly over eight substeps of each cycle by the matrix exponential, with the DAC words held NRZ
one cycle late. The digital part has the following blocks:
- the 33-level quantizer;
- D1, a second-order three-level requantizer, with HTC1 times its error into the DAC2 path;
- D2, a first-order 9 + 4-level requantizer, with HTC2 = beta / a3 z^-1 times its error into the DAC3 path
  (equation 11);
- D3, a first-order 33 + 8-level requantizer, with HTC3 times its error added one cycle later at the quantizer
  input (the loop-delay path).

The global requantizer Dg and the output requantizer Do of the reference paper are not modelled, and neither is any
circuit error.

The in-band SQNR is taken from a 65536-point record through a Hann window, with the signal in bins k - 1 to k + 1
and the noise in bins 2 to 2048. A rectangular window is not used because the shaped noise is not periodic in the
record, and the step at the record's edge then shows as a white floor. At some amplitudes this cost 2 dB.

The peaks and SQNR below were printed by `cirquil loop specs/reference.toml` at commit 11f2ad1, with a sine at
667.0 kHz (a third of the band, as in the reference paper's histograms). Peaks are in units of full scale, and the
per-side swing of integrator 1 is x1 V_FS / 2. V_FS was lowered from 0.25 V to 0.15 V by the full-scale input
repair of int1_gm (int1_gm datasheet, section 6). The loop is written in units of full scale, so the peaks and the
SQNR are unchanged, and the per-side column below is the run's x1 at V_FS = 0.15 V, as `cirquil loop` printed it
at commit 5a1f885. They are given in the following table.

| input | x1 peak | x2 peak | quantizer input peak | integrator 1 per side | SQNR | ideal formula |
|---|---|---|---|---|---|---|
| -3 dBFS | 0.986 | 0.902 | 0.800 | 0.074 V | 75.7 dB | 76.2 dB |
| 0 dBFS | 1.188 | 1.243 | 1.265 | 0.089 V | 68.3 dB | 79.2 dB |

The ideal formula is the second-order SQNR of a 33-level quantizer, (A^2 / 2) / (Delta^2 / 12 pi^4 / (5 OSR^5)).
At -3 dBFS the run lies 0.5 dB below it, and a unit test holds the two within 1 dB. At 0 dBFS the quantizer input
reaches 1.265 of full scale and overloads, so the formula does not apply there.

c1 = 0.35 keeps integrator 1 within +-0.09 V per side at the reference tone. The peak at 0 dBFS is 0.0891 V, 0.9 mV
inside the limit. `cirquil loop` fails when the limit is exceeded and names the c1 that would meet it, because x1
scales with c1 while the loop's decisions stay the same. C4 of the design review had c1 = 0.5. Scaled by 0.5 / 0.35,
this run gives peaks of 1.41 and 1.70 of full scale, close to the 1.32 to 1.68 of that finding.

The test tests/loop_swing.rs moves the tone across the band (5 to 90 %) at -3 and 0 dBFS, on the loop code of
commit 11f2ad1. At 5 % of the band
(100 kHz) and 0 dBFS, x1 peaks at 1.205 of full scale, which is 0.0904 V per side at V_FS = 0.15 V and 0.4 mV over
the limit. The case is listed as a miss in signoff/pending (loop_swing_5pct_0dbfs). Every other tone stays inside
the limit, with the largest peak 1.190 (0.0893 V) at 70 %.

## 4 Checks

The checks of this step are given in the following table.

| check | what it compares | where |
|---|---|---|
| polynomial check | NTF_ET1 and NTF_ET3 numerators within 1e-12 of zero | `cirquil coefficients`, unit tests |
| independent coefficients | alpha, beta, a2, a3, d2, HTC1 and HTC3 against scipy (cont2discrete, zero-order hold, times z^-1) and sympy (inverse Laplace with the right-continuous step), within 1e-9 | `make coefficient-check` (tests/coefficients_check.py) |
| direct branch | LF3 is exactly a3 z^-1 in both Python paths; sympy's default H(0) = 1/2 would split it into (a3/2)(z^-1 + z^-2) | tests/test_coefficients_check.py |
| integrator state | x1 at every sample against its closed form c1 (b1 A (1 - cos w n) / w - a1 sum of v1), within 1e-9 | unit test x1_follows_its_closed_form |
| SQNR | the run against the ideal second-order formula at -3 dBFS, within 1 dB | unit test |
| truncation error cancellation | a three-level DAC1 reaches the SQNR of a 33-level one within 0.5 dB, and removing HTC1 costs more than 10 dB | unit tests |
| swing | integrator 1 per side against +-0.09 V at every amplitude | `cirquil loop`, tests/loop_swing.rs |

At commit 11f2ad1 the scipy and sympy paths agreed with the tool within 6.7e-15 (d2 was the worst). The fault
no_loop_delay (tests/faults/no_loop_delay.patch) drops e^-s from every branch. The patched tool then solves
a3 = 0, beta = 1.5 and a2 = 0.525, and its polynomial check still passes, because the chain needs no division by
a3. The Python check fails with "coefficient check failed: a3 differs by 2", and the faults check of
`signoff run` reports it caught.
