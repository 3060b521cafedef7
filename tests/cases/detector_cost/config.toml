include = "tests/cases/detector_cost/limits.toml"

[library]
cells = ["quad_piece"]
layout = ""
schematic = "tests/cases/detector_cost/schematic.spice"

[[bench]]
name = "transient"
deck = "transient.sp"

[[bench]]
name = "match"
deck = "match.sp"

[[fault]]
name = "open_load"
patch = "open_load.patch"
fails = "spec:level"

[[fault]]
name = "open_load_lvs"
patch = "open_load.patch"
fails = "lvs"
