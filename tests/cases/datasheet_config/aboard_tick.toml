include = "tests/cases/datasheet_config/aboard_tick.limits.toml"

[library]
cells = ["osc_core", "bias_dac", "fm_input", "timing_r", "timing_c", "level_up", "level_down", "aboard_tick"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "osc_core"
layout = "build/gds/osc_core.gds"

[[cell]]
name = "aboard_tick"
layout = "build/gds/aboard_tick.gds"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 tools/startup.py"

[[bench]]
name = "drift"
command = "python3 tools/drift.py benches/osc.sp"
cell = ["aboard_tick", "osc_core", "bias_dac", "fm_input", "timing_r", "timing_c", "level_up", "level_down", "sg13g2_buf_1"]

[[bench]]
name = "jitter"
deck = "benches/jitter.sp"

[[bench]]
name = "dvccta"
deck = "benches/dvccta.sp"

[[bench]]
name = "levels"
deck = "benches/levels.sp"

[[bench]]
name = "model"
command = "python3 tools/model_fit.py"
cell = ["aboard_tick", "osc_core", "bias_dac", "fm_input", "timing_r", "timing_c", "level_up", "level_down", "sg13g2_buf_1"]

[[bench]]
name = "trim"
command = "python3 tools/model_fit.py --trim"
cell = ["aboard_tick", "osc_core", "bias_dac", "fm_input", "timing_r", "timing_c", "level_up", "level_down", "sg13g2_buf_1"]

[[bench]]
name = "logic"
command = "python3 tools/logic_bench.py"
no_corners = "no transistor corner applies"

[[bench]]
name = "flow"
command = "python3 tools/flow_report.py"
no_corners = "no transistor corner applies"

[[spec]]
name = "x_current"
about = "largest X-branch current of a DVCCTA in either direction, on the DVCCTA schematic alone"
figure = "dvccta.ix_max_ua"
unit = "uA"
max = 30

[[spec]]
name = "level_down_skew"
about = "rising minus falling delay of level_down"
figure = "levels.down_skew_ns"
unit = "ns"
min = -1
max = 1
