include = "tests/cases/runcheck.limits.toml"

[library]
cells = ["amp"]

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
