include = "tests/cases/budget_limits.toml"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
