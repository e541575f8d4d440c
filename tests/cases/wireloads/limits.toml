# limits of the wire-load tests, rows as in the specification
[[spec]]
name   = "range_low"
figure = "osc.range_low_ghz"
max    = 3.5
unit   = "GHz"

[[spec]]
name   = "range_high"
figure = "osc.range_high_ghz"
min    = 4.5
unit   = "GHz"

[[spec]]
name   = "static_phase_error"
figure = "loop.static_phase_error_ps"
max    = 20
unit   = "ps"

[[spec]]
name   = "route_violations"
figure = "flow.route_violations"
max    = 0
