# ---------------------------------------------------------------------------
# column.limits.toml  limits of a small column, for the table tests
# ---------------------------------------------------------------------------
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 1.71
temp = 70

[[corner]]
name = "cold"
process = "ff"
vdd = 1.89
temp = 0

[[spec]]
name = "lifetime"
figure = "frame.lifetime_ns"
min = 4.0
max = 4.6
unit = "ns"
about = "Lifetime of a 4.3 ns decay"

[[spec]]
name = "noise"
figure = "noise.input_noise_uv"
max = 800
unit = "uV rms"
about = "Input-referred noise"

[[spec]]
name = "margin"
figure = "stability.phase_margin_deg"
min = 60
unit = "deg"
about = "Worst phase margin"

[[spec]]
name = "gain"
figure = "gain.x4_error_pct"
min = -1.0
max = 1.0
samples = 3
corners = ["tt", "hot"]
reason = "mismatch at two corners"
unit = "%"
about = "Gain error under mismatch"

[[spec]]
name = "agreement"
figure = "model.lifetime_agreement_pct"
max = 3.0
unit = "%"
about = "Model lifetime against the transistors'"
