include = "tests/cases/electrical.limits.toml"
name = "small"

# cells and benches
[spice]
options = "reltol=1e-4 # kept"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
schematic = ["tests/cases/electrical_core.spice"]

[[cell]]
name = "gain"
schematic = "tests/cases/electrical_gain.spice"

[[bench]]
name = "whole"
deck = "tests/cases/electrical_whole.sp"

[[bench]]
name = "stage"
deck = "tests/cases/electrical_stage.sp"

# design rows

[[spec]]
name = "pole"
figure = "stage.pole_ghz"
min = 1.4
unit = "GHz"
at = {iref = [45e-6, 55e-6], vdd = 2.97}
about = "gain pole with the reference \"low\" and high"

[[spec]]
name = "drift"
figure = "whole.drift_mv"
min = -5
max = 5
unit = "mV"
about = "output drift"

[[spec]]
name = "sink"
figure = "whole.sink_ua"
min = 5
unit = "uA"
samples = 3
corners = ["tt"]
reason = "mismatch runs at typical"
about = "sink current in every sample"
