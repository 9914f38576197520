# ------------------------------------------------------------------------------
# caylock.limits.toml    small limits for the datasheet tests
# ------------------------------------------------------------------------------
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[spec]]
name   = "osc_span_lo"
figure = "vco.span_lo_mhz"
max    = 800
unit   = "MHz"
about  = "Oscillator, low end"

[[spec]]
name   = "osc_span_hi"
figure = "vco.span_hi_mhz"
min    = 1000
unit   = "MHz"
about  = "Oscillator, high end"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 20
unit    = "mW"
corners = ["tt"]
about   = "Power at 1.0 GHz"

[[spec]]
name    = "lock_stretch"
figure  = "loop.lock_cycles"
max     = 30
stretch = true
about   = "Lock, stretch"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
about   = "Logic bench, failed checks"

[[spec]]
name    = "flow_setup"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
about   = "Logic after the flow, setup slack"
