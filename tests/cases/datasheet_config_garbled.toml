include = "cases/datasheet_limits.toml"

[[spec]]
name = "pump_match"
figure = "cp.mismatch_worst_pct"
max 3.0
about = "largest up/down current mismatch"
