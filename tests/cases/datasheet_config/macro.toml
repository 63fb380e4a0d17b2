# synthetic configuration of the datasheet tests, the rows of signoff/macro.toml with a test's own run
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vddl = 1.2 }

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = -40
params = { vddl = 1.08 }

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = 125
params = { vddl = 1.32 }

[library]
cells = ["aboard_tick"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = "build/lef/{cell}.lef"

[[cell]]
name = "aboard_tick"
extracted = "build/merged/aboard_tick.spice"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[spec]]
name = "macro_frequency"
about = "frequency at code 32 on the whole extracted macro, routes between blocks included"
figure = "osc.freq_mhz"
unit = "MHz"
min = 1.2709
max = 1.2940
at = { trim = 32 }
corners = ["tt"]

[[spec]]
name = "macro_area"
about = "area of the whole drawn macro, as signoff's LVS measures its layout"
figure = "aboard_tick.area_um2"
unit = "um2"
stretch = true
