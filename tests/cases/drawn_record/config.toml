# A models configuration with two drawn cells, as signoff/step_pa.toml has
include = "signoff/step_pa.limits.toml"

[library]
cells = ["a", "b", "c"]

# a is drawn
[[cell]]
name       = "a"
layout     = "build/layout/a/a.mag"
parasitics = "c"

# b is drawn and simulated from its own extraction
[[cell]]
name       = "b"
layout     = "build/layout/b/b.mag"
parasitics = "c"
extracted  = "build/layout/b/b_merged.spice"

[[cell]]
name       = "c"
schematic  = "c.spice"

[spice]
init = ["set num_threads=1"]
