# a small configuration for the results table's tests, one row of each kind

include = ["tests/cases/results_table_limits.toml"]

[[bench]]
name = "input"
deck = "benches/input.sp"

[[bench]]
name = "ctle_ac"
deck = "benches/ctle_ac.sp"

[[bench]]
name = "lane"
command = "python3 benches/lane.py"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL, no transistor corner bears on it"

[[bench]]
name = "flow"
command = "python3 benches/flow.py"
no_corners = "the flow times its own Liberty corners"

[[spec]]
name = "ctle_peaking"
figure = "ctle_ac.peaking_db_wire1"
min = 8
max = 12
unit = "dB"
about = "CTLE peaking over its DC gain, on ck_a_ and *pad*"

[[spec]]
name = "bringup"
figure = "model.bringup_us"
max = 100
unit = "us"
about = "Bring-up from reset to error-free words"

[[spec]]
name = "model_bits"
figure = "model.bits"
min = 100000
unit = "bits"

[[spec]]
name = "model_margin"
figure = "model.margin_mv"
stretch = true
unit = "mV"
about = "Vertical margin, worst bit"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 1.5
stretch = true
corners = ["tt"]
reason = "the specification sets energy at the typical corner"
unit = "pJ/bit"
about = "Energy per bit"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL"
unit = "checks"
about = "Failed checks of the logic bench"

[[spec]]
name = "setup_slack_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
about = "Worst setup slack at the slow corner"
