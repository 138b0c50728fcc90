# ----------------------------------------------------------------------
# small.limits.toml   Locked rows of the generator's test configuration
# ----------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 85

[[spec]]
name   = "tank_swing"
figure = "qvco.swing_mv"
at     = {vtune = [0.2, 0.9]}
min    = 300
unit   = "mV"

[[spec]]
name    = "iq_phase_error"
figure  = "qvco.iq_err_deg"
at      = {vtune = 0.9}
min     = -5
max     = 5
unit    = "deg"
samples = 3
corners = ["tt"]

[[spec]]
name    = "phase_noise"
figure  = "model.pn_1mhz_dbc"
max     = -102
unit    = "dBc/Hz"
corners = ["tt"]

[[spec]]
name    = "phase_noise_stretch"
figure  = "model.pn_1mhz_dbc"
max     = -108
unit    = "dBc/Hz"
corners = ["tt"]
stretch = true
