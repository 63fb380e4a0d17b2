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
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[library]
cells = ["bias_dac", "fm_input", "timing_r", "timing_c", "level_up", "level_down"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

# each simulated on its extraction with parallel fingers folded, built by make merged; the build extracts with
# these set to "", because signoff extract refuses a configuration whose extracted file is not there yet
[vars]
bias_dac = "build/merged/bias_dac.spice"
fm_input = "build/merged/fm_input.spice"
timing_r = "build/merged/timing_r.spice"
timing_c = "build/merged/timing_c.spice"
level_up = "build/merged/level_up.spice"
level_down = "build/merged/level_down.spice"

[[cell]]
name = "bias_dac"
extracted = "$bias_dac"

[[cell]]
name = "fm_input"
extracted = "$fm_input"

[[cell]]
name = "timing_r"
extracted = "$timing_r"

[[cell]]
name = "timing_c"
extracted = "$timing_c"

[[cell]]
name = "level_up"
extracted = "$level_up"

[[cell]]
name = "level_down"
extracted = "$level_down"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[bench]]
name = "fm_mirror"
deck = "benches/fm_mirror.sp"

[[bench]]
name = "rc"
deck = "benches/fit_rc.sp"

[[bench]]
name = "levels"
deck = "benches/levels.sp"

[[spec]]
name = "array_step"
about = "largest trim step of the drawn dac array alone, share of frequency, over all 64 codes"
figure = "dac.step_max_pct"
unit = "%"
max = 1.0
corners = ["tt"]
reason = "a row on the drawn array alone; the macro's dac rows hold it at every corner and under mismatch"

[[spec]]
name = "mirror_ratio"
about = "share of a 10 uA fm current that the drawn fm mirror adds to i1, against its design value of 1/4"
figure = "fm_mirror.ratio_10ua"
min = 0.245
max = 0.255
corners = ["tt"]
reason = "a row on the drawn mirror alone; the macro's fm rows hold it at every corner"

# the schematics read 28.84 kOhm and 10.01 pF at tt, so the drawing and its wiring may move each by 2 %
[[spec]]
name = "resistance"
about = "drawn timing resistor at tt, fed with 10 uA from mid-rail"
figure = "rc.r_up_ohm"
unit = "Ohm"
min = 28260
max = 29410
corners = ["tt"]
reason = "a row on the drawn resistor alone; its spread over process and temperature is the macro rows' to hold"

[[spec]]
name = "capacitance"
about = "drawn timing capacitor at tt, from its admittance at 1 MHz"
figure = "rc.c_pf"
unit = "pF"
min = 9.81
max = 10.21
corners = ["tt"]
reason = "a row on the drawn capacitor alone; its spread over process and temperature is the macro rows' to hold"

[[spec]]
name = "up_delay"
about = "slower of the rising and falling delays of the drawn level_up, from the 1.2 V input to y"
figure = "levels.up_delay_ns"
unit = "ns"
max = 8
corners = ["tt"]

[[spec]]
name = "down_skew"
about = "rising minus falling delay of the drawn level_down"
figure = "levels.down_skew_ns"
unit = "ns"
min = -0.5
max = 0.5
corners = ["tt"]


# planted fault

[[fault]]
name = "fault_layout_dac"
patch = "tests/faults/dac_bit2_unit_on_bit3.patch"
build = "make -B build/gds/bias_dac.gds"
fails = "lvs"
