# ============================================================================
# reference.toml -- sizes of int1_gm for unit tests of the generator
# ============================================================================

kit = "sky130A"
f_u_hz = 3.565e6
gm1_us = 175.0

[bench]
iu_ua = 43.75
iu_per_iref = 4.375
set_by = "example"

[capacitors]
nominal_pf = 7.8
fixed_to_vss_pf = 10.5
floating_pf = 0.21
trim_lsb_to_vss_pf = 0.39
trim_bits = 5
code0_ratio = 0.70
code31_ratio = 1.47
step_ratio = 0.0248
mim_area_um2 = 20000.0
set_by = "example"

[[fet]]
part = "pair"
devices = "M1 M2"
l_nm = 2000
fingers = 36
set_by = "example"

[[fet]]
part = "cascode"
devices = "M1c M2c"
l_nm = 500
fingers = 120
set_by = "example"

[[fet]]
part = "tail_fixed"
devices = "M5f"
l_nm = 1000
fingers = 50
set_by = "example"

[[fet]]
part = "tail_steered"
devices = "M5c"
l_nm = 500
fingers = 14
set_by = "example"

[[fet]]
part = "y_diode"
devices = "M16"
l_nm = 500
fingers = 1
set_by = "example"

[[fet]]
part = "reference"
devices = "M8"
l_nm = 1000
fingers = 4
set_by = "example"

[[fet]]
part = "load_sink"
devices = "M7"
l_nm = 1000
fingers = 4
set_by = "example"

[[fet]]
part = "feed_sink"
devices = "M17"
l_nm = 1000
fingers = 4
set_by = "example"

[[fet]]
part = "load"
devices = "M3 M4"
l_nm = 6000
fingers = 192
set_by = "example"

[[fet]]
part = "load_diode"
devices = "M6"
l_nm = 6000
fingers = 12
set_by = "example"

[[fet]]
part = "feed_diode"
devices = "M18"
l_nm = 1000
fingers = 32
set_by = "example"

[[fet]]
part = "feed"
devices = "M21"
l_nm = 1000
fingers = 32
set_by = "example"

[[fet]]
part = "replica_cascode"
devices = "M22"
l_nm = 500
fingers = 12
set_by = "example"

[[fet]]
part = "cmfb_bias"
devices = "M19"
l_nm = 6000
fingers = 24
set_by = "example"

[[fet]]
part = "cmfb_diode"
devices = "M20"
l_nm = 2000
fingers = 8
set_by = "example"

[[fet]]
part = "cmfb_pair"
devices = "M9 M10 M12 M13"
l_nm = 1000
fingers = 4
set_by = "example"

[[fet]]
part = "cmfb_tail"
devices = "M11a M11b M14a M14b"
l_nm = 2000
fingers = 12
set_by = "example"

[[fet]]
part = "y_source"
devices = "M15"
l_nm = 6000
fingers = 79
set_by = "example"

[[resistor]]
part = "r_deg"
devices = "RD1 RD2"
l_nm = 8400
segments = 1
parallel = 1
ohms = 2210.0
set_by = "example"

[[resistor]]
part = "r_sense"
devices = "RX1 RX2"
l_nm = 21330
segments = 3
parallel = 1
ohms = 15560.0
set_by = "example"

[[resistor]]
part = "r_shift"
devices = "RSH"
l_nm = 20000
segments = 4
parallel = 1
ohms = 19520.0
set_by = "example"

[[resistor]]
part = "r_load"
devices = "RL1 RL2"
l_nm = 2000
segments = 1
parallel = 2
ohms = 370.0
set_by = "example"

[[resistor]]
part = "r_bias"
devices = "RB"
l_nm = 12650
segments = 2
parallel = 1
ohms = 6380.0
set_by = "example"

[[resistor]]
part = "r_cmfb_bias"
devices = "RT"
l_nm = 11900
segments = 1
parallel = 1
ohms = 3020.0
set_by = "example"

[[resistor]]
part = "r_y"
devices = "RY"
l_nm = 2825
segments = 1
parallel = 1
ohms = 930.0
set_by = "example"

[[resistor]]
part = "r_cmfb"
devices = "RS1 RS2"
l_nm = 14000
segments = 2
parallel = 1
ohms = 7000.0
set_by = "example"

[dac1]
iu_ua = 22.7
iu_per_iref = 2.27
gm1_tt_us = 151.3
iref_tt_ua = 10.0
unit_sigma_pct = 0.31
pelgrom_sigma_pct = 0.29
unit_gate_um2 = 10.0
samples = 200
seed = 1
vsw_tt_v = 1.1
unit_drain_tt_v = 0.55
filter_pole_khz = 40.0
set_by = "example"

[[dac1.fet]]
part = "unit"
devices = "MA MB"
w_nm = 5000
l_nm = 1000
fingers = 2
set_by = "example"

[[dac1.fet]]
part = "reference"
devices = "MR MK"
w_nm = 5000
l_nm = 1000
fingers = 1
set_by = "example"

[[dac1.fet]]
part = "switch"
devices = "MSAp MSAn MSBp MSBn"
w_nm = 5000
l_nm = 500
fingers = 1
set_by = "example"

[[dac1.fet]]
part = "replica_switch"
devices = "MSR"
w_nm = 5000
l_nm = 500
fingers = 2
set_by = "example"

[[dac1.fet]]
part = "feed_diode"
devices = "MPD"
w_nm = 4000
l_nm = 1000
fingers = 1
set_by = "example"

[[dac1.fet]]
part = "feed"
devices = "MPS"
w_nm = 4000
l_nm = 1000
fingers = 4
set_by = "example"

[[dac1.fet]]
part = "driver_p"
devices = "MPAp MPAn MPBp MPBn"
w_nm = 4000
l_nm = 500
fingers = 2
set_by = "example"

[[dac1.fet]]
part = "driver_n"
devices = "MNAp MNAn MNBp MNBn"
w_nm = 1000
l_nm = 2000
fingers = 1
set_by = "example"

[[dac1.fet]]
part = "filter_cap"
devices = "MF"
w_nm = 5000
l_nm = 5000
fingers = 64
set_by = "example"

[[dac1.fet]]
part = "level_cap"
devices = "MV"
w_nm = 5000
l_nm = 5000
fingers = 8
set_by = "example"

[[dac1.resistor]]
part = "r_unit"
devices = "RA RB"
l_nm = 19000
segments = 3
parallel = 1
ohms = 13200.0
set_by = "example"

[[dac1.resistor]]
part = "r_reference"
devices = "RR RK"
l_nm = 21000
segments = 6
parallel = 1
ohms = 30000.0
set_by = "example"

[[dac1.resistor]]
part = "r_level"
devices = "RX"
l_nm = 12000
segments = 1
parallel = 1
ohms = 2800.0
set_by = "example"

[[dac1.resistor]]
part = "r_filter"
devices = "RF"
l_nm = 25000
segments = 52
parallel = 1
ohms = 300000.0
set_by = "example"

[[dac1.trial]]
w_nm = 5000
l_nm = 1000
fingers = 2
gate_um2 = 10.0
sigma_pct = 0.31
margin_v = 0.1
