kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = 125

[library]
cells = ["osc_core"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "core"
deck = "benches/core.sp"

[[spec]]
name = "core_duty"
about = "duty cycle of q on the core alone, fed by its nominal bias currents"
figure = "core.duty_pct"
unit = "%"
min = 47
max = 53
