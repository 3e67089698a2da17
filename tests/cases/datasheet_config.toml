include = "cases/datasheet_limits.toml"

[[cell]]
name = "inv"
schematic = "cases/datasheet_area.spice"

[[bench]]
name = "line"
command = "build/bin/dllbench line"
cell = ["inv"]

[[bench]]
name = "logic"
command = "build/bin/logicbench"
no_corners = "runs once"

[[bench]]
name = "cp"
deck = "benches/cp.sp"

[[bench]]
name = "drv"
deck = "benches/drv.sp"

[[spec]]
name = "pump_match"
figure = "cp.mismatch_worst_pct"
max = 3.0
unit = "%"
about = "largest up/down current mismatch"   # trailing comment
