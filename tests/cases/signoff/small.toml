# ----------------------------------------------------------------------
# small.toml   Test configuration of the characteristics generator
# ----------------------------------------------------------------------
include = "signoff/small.limits.toml"

[[spec]]
name   = "bias_settling"
figure = "bias.vb_settle_ns"
max    = 30
unit   = "ns"

[[spec]]
name   = "shifter_phase"
figure = "shifter.phase_channel_deg"
min    = 87
max    = 93
unit   = "deg"
