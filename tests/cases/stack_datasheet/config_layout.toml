# Copy of signoff/stack_clamp_3v3.toml for tests/stack_datasheet.test, with a layout named
include = "signoff/stack_clamp_3v3.limits.toml"

[library]
cells = ["stack_clamp_3v3"]
layout = "build/layout/{cell}.mag"
schematic = "build/stack_clamp_3v3/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "bias"
deck = "benches/stack_clamp_3v3/bias.spice"

[[bench]]
name = "standby"
deck = "benches/stack_clamp_3v3/standby.spice"
as_printed = ["idd_ua"]

[[bench]]
name = "hbm"
deck = "benches/stack_clamp_3v3/hbm.spice"

[[bench]]
name = "step"
deck = "benches/stack_clamp_3v3/step.spice"

[[bench]]
name = "ramp"
deck = "benches/stack_clamp_3v3/ramp.spice"
as_printed = ["clamp_peak_ma"]

# The width-ratio sweep studies the two clamp pfets alone on the kit's
# models, at the engine's total width and clamping drop. It reads only the
# clamp devices' model, sizes and nets from the netlist it is given, and
# refuses one whose clamp is not the engine's, so its items are the same on
# the schematic and on the extracted layout.
[[bench]]
name = "sweep"
cell = "stack_clamp_3v3"
command = "tclsh sim/sweep.tcl"

# The specification has no ramp row, and signoff runs no bench that no row
# uses, so this stretch row of ours prints the figure and judges nothing.
[[spec]]
name = "ramp_clamp_current"
figure = "ramp.clamp_peak_ma"
unit = "mA"
stretch = true
about = "peak supply current during a 100 us power-up, which bounds the stack current from above; the specification sets no limit"

[[fault]]
name = "sweep_max_at_wrong_end"
patch = "tests/faults/sweep_max_at_wrong_end.patch"
build = "make build BLOCKS=stack_clamp_3v3"
fails = "spec:sweep_peak_ratio/schematic"
