[[spec]]
name = "cp_balance"
figure = "cp_pulse.cp_balance_pct"
max = 3

[[spec]]
name = "cp_static_offset"
figure = "cp_pulse.static_offset_ps"
max = 20
