include = "signoff/sheet.limits.toml"

[library]
cells = ["amp", "core"]
schematic = "circuit/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "amp_ac"
deck = "benches/amp_ac.sp"

[[bench]]
name = "core_dvbe"
deck = "benches/core_dvbe.sp"

[[bench]]
name = "whole"
command = "python3 benches/whole.py"
cell = ["amp", "core"]

[[spec]]
name = "amp_margin"
figure = "amp_ac.phase_margin_deg"
min = 55
unit = "deg"
about = "phase margin of the amplifier loop (schematic)"

[[spec]]
name = "whole_error"
figure = "whole.error_c"
min = -3
max = 3
unit = "degC"
about = "whole run, reading less die temperature (transistors)"

[[spec]]
name = "whole_spread"
figure = "whole.error_c"
stretch = true
unit = "degC"
samples = 3
corners = ["typical"]
reason = "the seeds run at the typical corner"
about = "reading error over mismatch seeds (transistors)"
