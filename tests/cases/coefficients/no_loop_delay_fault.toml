# ============================================================================
# no_loop_delay_fault.toml -- coefficients the no-loop-delay fault produces
# ============================================================================

spec = "specs/reference.toml"

[solved]
alpha = 1.0
beta  = 1.5
a2    = 0.525
a3    = 0.0
d2    = 1.8571428571428572

[htc]
htc1 = [0.3333333333333333, 0.0, -0.3333333333333333]    # z^0 first
htc3 = [0.0, 0.0]

[integrator1]
gm_over_c_rad_s = 22400000.0
fu_hz           = 3565070.7252584556

[check]
ntf_et1_max_residual = 0.0
ntf_et3_max_residual = 0.0
