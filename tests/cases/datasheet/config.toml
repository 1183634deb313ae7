# A small configuration for tests/test_datasheet.py, in the form of signoff/pleat.toml.
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "bands"
command = "python3 benches/bands.py"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL around a behavioural analog side"

[[bench]]
name = "cp_pulse"
command = "python3 benches/cp_pulse.py"

[[spec]]
name = "cp_balance"
figure = "cp_pulse.cp_balance_pct"
max = 3
about = "Project row: net charge per reference cycle of skews +100 and -100 ps"
