# ------------------------------------------------------------------
# datasheet_limits.toml  limits file of the table tests
# ------------------------------------------------------------------

kind = "models"

[[spec]]
name   = "error"
figure = "modulator.density_error_pct"
max    = 1.0
unit   = "% FS"
about  = "Density error"

[[spec]]
name   = "gain"
figure = "ota1.dc_gain_db"
min    = 60
unit   = "dB"
about  = "OTA gain"

[[spec]]
name   = "window"
figure = "calibration.min_density"
min    = 0.02
max    = 0.14
about  = "Density at the locked code"

[[spec]]
name    = "rejection"
figure  = "interference.rejection_db"
min     = 60
unit    = "dB"
stretch = true
