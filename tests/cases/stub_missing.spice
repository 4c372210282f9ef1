* ============================================================================
* stub_missing.spice -- a netlist without int1_gm
* ============================================================================

.subckt int1_other a b
R1 a b 1k
.ends int1_other
