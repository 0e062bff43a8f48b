include = "tests/cases/wire_study/limits.toml"

[[bench]]
name = "ring"
command = "python3 -m phorvel.ring_bench"

[[bench]]
name = "loop"
command = "python3 -m phorvel.loop"

[[bench]]
name = "divider"
command = "python3 -m phorvel.divider_bench"

[[bench]]
name = "logic"
command = "python3 -m phorvel.logic_bench"

[[bench]]
name = "spare"
command = "python3 -m phorvel.spare_bench"

[[spec]]
name = "divider_count"
figure = "divider.count_errors"
max = 0
unit = "periods"
at = {temp = [-40, 125]}
