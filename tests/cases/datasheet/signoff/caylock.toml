# ------------------------------------------------------------------------------
# caylock.toml    small configuration for the datasheet tests
# ------------------------------------------------------------------------------
include = "signoff/caylock.limits.toml"

[library]
cells     = ["vco", "presc45", "buf"]
schematic = ["circuits/{cell}.spice"]

[[cell]]
name   = "presc45"
layout = "build/layout/presc45.gds"

[[bench]]
name    = "vco"
command = "python3 benches/vco.py"
cell    = ["vco", "presc45"]

[[bench]]
name    = "loop"
command = "python3 benches/pll.py loop"
cell    = ["vco", "buf"]

[[bench]]
name       = "logic"
command    = "python3 benches/logic.py"
no_corners = "register level"
