# ============================================================================
# missing_corner.toml -- sizing case, fs not predicted
# ============================================================================

kit = "sky130A"
f_u_hz = 3.565e6
gm1_us = 175.0

[bench]
iu_ua = 43.75
iu_per_iref = 4.375
set_by = "example"

[[fet]]
part = "pair"
devices = "M1 M2"
l_nm = 2000
fingers = 36
set_by = "example"

[[prediction]]
corner   = "tt"
gm1_us   = 201.2
gain_db  = 54.28
noise_nv = 21.10

[[prediction]]
corner   = "ss_1v62"
gm1_us   = 184.4
gain_db  = 48.90
noise_nv = 23.35

[[prediction]]
corner   = "ss_cold"
gm1_us   = 259.0
gain_db  = 48.95
noise_nv = 15.86

[[prediction]]
corner   = "ss_hot"
gm1_us   = 145.4
gain_db  = 48.05
noise_nv = 29.50

[[prediction]]
corner   = "ff_cold"
gm1_us   = 250.6
gain_db  = 56.26
noise_nv = 16.96

[[prediction]]
corner   = "ff_hot_1v62"
gm1_us   = 159.1
gain_db  = 47.33
noise_nv = 28.39

[[prediction]]
corner   = "sf"
gm1_us   = 198.6
gain_db  = 53.64
noise_nv = 21.57
