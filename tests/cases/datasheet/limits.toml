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
