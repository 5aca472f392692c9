include = "signoff/ullgate.toml"

[[bench]]
name = "clock_edge"
deck = "tests/cases/clock_edge.sp"
