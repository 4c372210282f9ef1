* ============================================================================
* stub_swing_a.spice -- int1_gm stand-in with a lopsided common mode
* ============================================================================

* The outputs hang on node m through 10 kOhm each. Node m rises by 0.1 V per
* volt of positive differential output and by 0.05 V per volt of negative.
.subckt int1_gm inp inn outp outn vcm iref vdd vss
Bm     m     vss   V = 1.1 + 0.1*max(v(outp)-v(outn), 0) + 0.05*max(v(outn)-v(outp), 0)
Rp     outp  m     10k
Rn     outn  m     10k
Rsup   vdd   vss   6k
Riref  iref  vss   60k
Rin    inp   inn   1meg
Rvcm   vcm   vss   1meg
.ends int1_gm
