# ============================================================================
# garbled.toml -- truncated coefficients file, must fail
# ============================================================================

spec = "specs/reference.toml"

[solved]
alpha = 1.0
beta  = 2.5
a2    = 0.875
a3    = 2.0
d2    = 1.8571428571428572

[htc]
htc1 = [0.2, 0.0,
