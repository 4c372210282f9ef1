* ============================================================================
* stub_dac1_swapped.spice -- DAC1 stand-in with its outputs swapped
* ============================================================================

* The stand-in of stub_dac1.spice with outp and outn exchanged, so each unit
* sinks from outp while its input is high: a DAC1 of the wrong sense.
.subckt dac1 outp outn dac_a dac_ab dac_b dac_bb iref vdd vss
BAn    outp  vss   I = 20u*v(dac_a)/v(vdd)
BAp    outn  vss   I = 20u*v(dac_ab)/v(vdd)
BBn    outp  vss   I = 20u*v(dac_b)/v(vdd)
BBp    outn  vss   I = 20u*v(dac_bb)/v(vdd)
Riref  iref  vss   60k
.ends dac1
