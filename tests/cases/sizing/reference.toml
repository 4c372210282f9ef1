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
