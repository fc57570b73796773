# limits.toml    two rows for the datasheet tests

[[spec]]
name   = "bandwidth"
figure = "bandwidth.bw_mhz"
min    = 10
unit   = "MHz"

[[spec]]
name   = "transimpedance"
figure = "transimpedance.error_pct"
min    = -20
max    = 20
unit   = "%"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]

[[spec]]
name   = "model_agreement"
figure = "model.bw_error_pct"
min    = -10
max    = 10
unit   = "%"
