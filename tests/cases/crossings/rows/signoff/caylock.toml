# ------------------------------------------------------------------------------
# caylock.toml    vco and presc rows of the recorded crossing runs
# ------------------------------------------------------------------------------
# The rows of these two benches as the runs in tests/cases/crossings were judged,
# so that the reader's tests do not move with the locked limits.

[[spec]]
name   = "osc_span_lo"
figure = "vco.span_lo_mhz"
max    = 800
unit   = "MHz"

[[spec]]
name   = "osc_span_hi"
figure = "vco.span_hi_mhz"
min    = 1000
unit   = "MHz"

[[spec]]
name   = "osc_overlap"
figure = "vco.overlap_pct"
min    = 20
unit   = "%"

[[spec]]
name    = "presc_1g3"
figure  = "presc.miscounts"
max     = 0
corners = ["ss"]

[[spec]]
name    = "presc_periods"
figure  = "presc.periods"
min     = 32
corners = ["ss"]
