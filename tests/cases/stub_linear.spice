* ============================================================================
* stub_linear.spice -- ideal int1_gm stand-in of known Gm1 and rout
* ============================================================================

* Each output sinks 200 uA per volt of differential input, sees 1 MOhm to
* ground, and the supply draws 300 uA at 1.8 V through 6 kOhm.
.subckt int1_gm inp inn outp outn vcm iref vdd vss
Gp     outp  vss   inp   inn   200u
Gn     outn  vss   inn   inp   200u
Rp     outp  vss   1meg
Rn     outn  vss   1meg
Rsup   vdd   vss   6k
Riref  iref  vss   60k
Rvcm   vcm   vss   1meg
.ends int1_gm
