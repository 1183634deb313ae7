# A small limits file for tests/test_datasheet.py, in the form of signoff/pleat.limits.toml.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rspread = 1.0, cspread = 1.0, cwire = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rspread = 1.1, cspread = 1.1, cwire = 0.15e-15}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {rspread = 0.9, cspread = 0.9, cwire = 0.15e-15}

[[spec]]
name = "coverage_high"
figure = "bands.f_high_ghz"
min = 4.0
unit = "GHz"
about = "Highest frequency reached"

[[spec]]
name = "kvco_flatness"
figure = "bands.kvco_spread_pct"
max = 15
unit = "%"
about = "Largest distance of a band's VCO gain from the mean"

[[spec]]
name = "fallback_f_low"
figure = "bands.fallback_f_low_ghz"
stretch = true
unit = "GHz"
about = "Fallback mode: lowest frequency reached"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 4
stretch = true
unit = "ps"
about = "Integrated jitter, stretch bound"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "the specification sets power at the typical corner only"
about = "Supply power of the locked loop at 4.0 GHz"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench simulates RTL, on which no transistor corner bears"
about = "Failed checks in the logic bench"

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the OpenROAD flow times its own slow and fast library corners"
about = "Worst setup slack of the logic after routing, 250 MHz"

[[goal]]
figure = "total_power_mw"
value = "spec.power + spec.logic_power"
max = 12
