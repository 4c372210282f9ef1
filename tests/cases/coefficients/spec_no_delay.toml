# ============================================================================
# spec_no_delay.toml -- reference spec, copied with no excess loop delay
# ============================================================================

# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

[loop]
fs_hz             = 64.0e6
band_hz           = 2.0e6
osr               = 16
order             = 2
ntf               = [1.0, -2.0, 1.0]    # (1 - z^-1)^2, z^0 first
loop_delay_cycles = 0
dac_pulse         = "nrz"

# ----------------------------------------------------------------------------
# Quantizer and DACs
# ----------------------------------------------------------------------------

[quantizer]
levels = 33

[dac]
dac1_levels       = 3
dac2_levels       = 9
dac2_extra_levels = 4
dac3_levels       = 33
dac3_extra_levels = 8

# ----------------------------------------------------------------------------
# Chosen coefficients
# ----------------------------------------------------------------------------

[coefficients]
a1 = 1.0
b1 = 1.0
c1 = 0.35
c2 = 1.0

# ----------------------------------------------------------------------------
# Full scale
# ----------------------------------------------------------------------------

[full_scale]
v_fs_v           = 0.25    # peak differential
swing_per_side_v = 0.15    # integrator 1 output, around VCM

# ----------------------------------------------------------------------------
# Behavioural run
# ----------------------------------------------------------------------------

[behaviour]
amplitudes_dbfs  = [-3.0, 0.0]
signal_fraction  = 0.3333    # of the band, as the reference paper's histograms
samples          = 65536
settle_samples   = 1024
substeps         = 8
