# ============================================================================
# htc1_minus_0.9e-9.toml -- HTC1 z^-2 term low by 0.9e-9, must pass
# ============================================================================

spec = "specs/reference.toml"

[solved]
alpha = 1.0
beta  = 2.5
a2    = 0.875
a3    = 2.0
d2    = 1.8571428571428572

[htc]
htc1 = [0.2, 0.0, -0.2000000009]    # z^0 first
htc3 = [2.0, -2.0]

[integrator1]
gm_over_c_rad_s = 22400000.0
fu_hz           = 3565070.7252584556

[check]
ntf_et1_max_residual = 0.0
ntf_et3_max_residual = 0.0
