kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "synthetic case of the datasheet reader"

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
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vddl = 1.08 }

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vddl = 1.32 }

[[spec]]
name = "freq_mid_typ"
about = "frequency at mid code (trim = 32), untrimmed, typical"
figure = "osc.freq_mhz"
unit = "MHz"
min = 1.1875
max = 1.3125
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "span_code63"
about = "frequency at code 63 lies at or above 1.25 MHz"
figure = "osc.freq_mhz"
unit = "MHz"
min = 1.25
at = { trim = 63 }

[[spec]]
name = "trim_typ"
about = "transistor frequency error at the code that the trim search chose on the model"
figure = "trim.error_pct"
unit = "%"
max = 1.5
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "drift"
about = "frequency drift from 27 C, 3.3 V over temperature and supply, code held"
figure = "drift.drift_pct"
unit = "%"
max = 2.0
at = { temp = [-40, 125], vdd = [3.0, 3.6] }

[[spec]]
name = "drift_temp"
about = "frequency drift from 27 C over temperature at 3.3 V, code held"
figure = "drift.drift_pct"
unit = "%"
max = 1.0
at = { temp = [-40, 125], vdd = 3.3 }
stretch = true

[[spec]]
name = "duty"
about = "duty cycle at the 1.2 V output, mean +- 3 sigma of mismatch"
figure = "osc.duty_pct"
unit = "%"
min = 47
max = 53
samples = 4
statistic = "3sigma"
at = { trim = [0, 63] }

[[spec]]
name = "startup"
about = "first full-swing output edge after the supply crosses 3.0 V, in 800 ns periods"
figure = "startup.periods"
max = 3

[[spec]]
name = "model_agreement"
about = "model frequency against transistor frequency, worst of codes 0, 32 and 63"
figure = "model.error_pct"
unit = "%"
max = 1.0

[[spec]]
name = "jitter"
about = "period jitter, estimated from .noise at the comparator inputs"
figure = "jitter.rms_ps"
unit = "ps"
max = 200
stretch = true

[[spec]]
name = "core_area"
about = "drawn core area (both DVCCTAs)"
figure = "osc_core.area_um2"
unit = "um2"
stretch = true

[[spec]]
name = "logic_bench"
about = "self-checking bench of the trim search around the model, failed checks"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no transistor corner applies"

[[spec]]
name = "flow_setup"
about = "worst setup slack of the routed trim search, slow and fast corners, 5 % derate"
figure = "flow.setup_slack_ns"
unit = "ns"
min = 0
corners = ["tt"]
reason = "no transistor corner applies"
