include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["frontend"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"

# PROJECT ROWS
[[spec]]
name = "booster_q"
about = "Q of the input pair set by the booster loop"
figure = "booster.booster_q"
max = 1.3
