* ============================================================================
* stub_dac1.spice -- ideal DAC1 stand-in of known unit current
* ============================================================================

* Each unit sinks 20 uA, from outn while its input is high and from outp while
* its complement is high, in proportion to the input level, so a word change
* moves the current along the inputs' edges.
.subckt dac1 outp outn dac_a dac_ab dac_b dac_bb iref vdd vss
BAn    outn  vss   I = 20u*v(dac_a)/v(vdd)
BAp    outp  vss   I = 20u*v(dac_ab)/v(vdd)
BBn    outn  vss   I = 20u*v(dac_b)/v(vdd)
BBp    outp  vss   I = 20u*v(dac_bb)/v(vdd)
Riref  iref  vss   60k
.ends dac1
