# ---------------------------------------------------------------------------
# column.toml  small column configuration, for the table tests
# ---------------------------------------------------------------------------
include = "tests/cases/characteristics/column.limits.toml"

[[spec]]
name = "step_hot"
figure = "supply_step.output_shift_mv"
max = 1.0
corners = ["hot"]
reason = "the hot corner only"
unit = "mV"
about = "Supply step at the hot corner"

[[spec]]
name = "pre_gate"
figure = "supply_step.pre_gate_shift_mv"
max = 1.0
stretch = true
unit = "mV"
about = "Supply step before the gate"
