include = "signoff/example.limits.toml"

[library]
cells = ["ota", "bias"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[cell]]
name = "bias"
layout = "build/layout/bias.gds"

[spice]
init = ["set num_threads=1"]

[[fault]]
name = "some_fault"
patch = "tests/faults/some.patch"
fails = "spec:row"
