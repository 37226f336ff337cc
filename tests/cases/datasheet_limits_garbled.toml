# ------------------------------------------------------------------
# datasheet_limits_garbled.toml  row without a limit
# ------------------------------------------------------------------

[[spec]]
name   = "gain"
figure = "ota1.dc_gain_db"
unit   = "dB"
