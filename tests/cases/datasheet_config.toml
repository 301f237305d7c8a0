include = "tests/cases/datasheet_limits.toml"

[library]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "trim"
command = "tclsh benches/trimmed.tcl benches/trim.sp"
cell = ["core", "startup"]

[[bench]]
name = "noise"
command = "tclsh benches/trimmed.tcl benches/noise.sp noise"
cell = ["core", "startup"]

[[bench]]
name = "loop"
command = "tclsh benches/trimmed.tcl benches/loop.sp loop"
cell = ["core", "startup"]

[[bench]]
name = "startup"
command = "tclsh benches/trimmed.tcl benches/startup.sp startup"
cell = ["core", "startup"]

[[bench]]
name = "mismatch"
deck = "tests/cases/datasheet_deck.sp"

[[spec]]
name = "loop_ugf"
about = "unity-gain frequency"
figure = "loop.ugf_mhz"
min = 0.3
max = 3
unit = "MHz"

[[spec]]
name = "phase_margin"
about = "phase margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
stretch = true

[spice]
osdi = ["build/model/calmbias.osdi"]
