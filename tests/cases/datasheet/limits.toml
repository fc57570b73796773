# limits.toml    rows for the datasheet tests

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

[[spec]]
name      = "two_photon_mismatch"
figure    = "two_photon.ratio"
min       = 1.8
max       = 2.2
samples   = 2

[[spec]]
name   = "follower_stability"
figure = "follower_step.overshoot_pct"
max    = 20
unit   = "%"

[[spec]]
name   = "supply_rejection"
figure = "supply_rejection.ripple_input_ua"
max    = 0.5
unit   = "uA"
at     = { gain = [0, 3] }

[[spec]]
name      = "x_offset"
figure    = "transimpedance.x_offset_mv"
max       = 20
unit      = "mV"
statistic = "sigma"
samples   = 30
corners   = ["tt", "slow_cold"]
at        = { gain = [3] }

[[spec]]
name    = "noise_margin"
figure  = "noise.in_rms_ua"
max     = 0.75
unit    = "uA"
stretch = true

[[spec]]
name    = "y_resistance"
figure  = "y_impedance.r_ohm"
max     = 40
unit    = "Ohm"
stretch = true

[[spec]]
name   = "servo_baseline"
figure = "servo_dc.baseline_shift_mv"
min    = -5
max    = 5
unit   = "mV"

[[spec]]
name    = "servo_power"
figure  = "servo_power.added_mw"
max     = 0.15
unit    = "mW"
corners = ["tt"]
