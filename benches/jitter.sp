aboard-tick period jitter estimate from .noise
.include ../cells/aboard_tick.spice

* node sets near the settled point, without which ss finds its operating points only by ngspice's transient
* fallback, which stops before the bias lines have settled (design notes, Jitter bench operating point)
.include jitter_nodeset.inc

.param trim=32

* supplies and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vlogic vddl_src 0 {vddl}
rlogic vddl_src vddl 1
vhalf vmid_src 0 {vdd/2} ac 1
rmid vmid_src vmid 200
ibias_src vdd_src ibias 10u
rbias_shunt vdd_src ibias 10meg
cbias_shunt vdd_src ibias 1p

vtrim5 s5 0 {vddl*floor(trim/32)}
vtrim4 s4 0 {vddl*(floor(trim/16)-2*floor(trim/32))}
vtrim3 s3 0 {vddl*(floor(trim/8)-2*floor(trim/16))}
vtrim2 s2 0 {vddl*(floor(trim/4)-2*floor(trim/8))}
vtrim1 s1 0 {vddl*(floor(trim/2)-2*floor(trim/4))}
vtrim0 s0 0 {vddl*(trim-2*floor(trim/2))}
rtrim5 s5 trim5 1k
rtrim4 s4 trim4 1k
rtrim3 s3 trim3 1k
rtrim2 s2 trim2 1k
rtrim1 s1 trim1 1k
rtrim0 s0 trim0 1k

* the macro's blocks, with the capacitor node held below the lower threshold
xup5 trim5 t5 t5b vddl vdd 0 level_up
xup4 trim4 t4 t4b vddl vdd 0 level_up
xup3 trim3 t3 t3b vddl vdd 0 level_up
xup2 trim2 t2 t2b vddl vdd 0 level_up
xup1 trim1 t1 t1b vddl vdd 0 level_up
xup0 trim0 t0 t0b vddl vdd 0 level_up
xbias ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd 0 bias_dac
xcore vc vr q i1 i2 ib1 ib2 vmid vmid vmid vmid vmid vdd 0 osc_core
xr vr vmid 0 timing_r
vhold vc_src 0 {vdd/2-0.4}
rhold vc_src vc 1
xdown q clk vddl vdd 0 level_down
cclk clk 0 50f

* a second comparator, balanced, for its own input noise; its x current is read through a 0 V probe
vcompare_mid cmp_mid 0 {vdd/2}
vcompare_in cmp_y1 cmp_mid dc 0 ac 1
vprobe_x cmp_x cmp_mid 0
icompare_ta vdd_src cmp_ita 10u
icompare_dv vdd_src cmp_idv 10u
xcompare cmp_y1 cmp_mid cmp_x cmp_x cmp_z cmp_om cmp_ita cmp_idv cmp_mid vdd 0 dvccta
xcompare_r cmp_om cmp_mid 0 timing_r
hsense cmp_sense 0 vprobe_x 1e4
xcompare_c cap_probe 0 timing_c
vcap_probe cap_probe 0 dc 0 ac 1

.control
op
let ramp_current = abs(i(vhold))
set ramp_text = "$&ramp_current"

* capacitance of the timing capacitor at 1 MHz
ac lin 1 1meg 1meg
let cap = abs(imag(i(vcap_probe)))/(2*pi*1e6)
set cap_text = "$&cap"

* threshold node: resistor, its source current and the mid-rail path
noise v(vr, vmid) vhalf dec 20 1k 1g
setplot previous
set threshold_plot = $curplot

* comparator offset nulled, then its own noise referred to its input through its low-frequency transconductance
* the sweep stays within 5 mV of balance, where the node sets still lead to the first point
setplot const
dc vcompare_in -5m 5m 10u
meas dc null_in when i(vprobe_x)=0
set null_text = "$&null_in"
let below = null_in - 100u
let above = null_in + 100u
dc vcompare_in $&below $&above 99u
let transconductance = abs(i(vprobe_x)[2] - i(vprobe_x)[0])/198e-6
set transconductance_text = "$&transconductance"
alter vcompare_in dc = $null_text
noise v(cmp_sense) vcompare_in dec 20 1k 1g
setplot previous
set comparator_plot = $curplot

* the threshold noise reaches the decision through the comparator's own response, from the same balanced copy
ac dec 20 1k 1g
let response = abs(i(vprobe_x))/abs(i(vprobe_x)[0])
set response_plot = $curplot
setplot $comparator_plot
let comparator_density = onoise_spectrum/(1e4*$transconductance_text)

* a period is 2 n(t) - n(t - T/2) - n(t + T/2) over the slope, which weights the spectrum by 16 sin^4(pi f T/2)
* above 1/T the weight is taken at its mean of 6, because the frequency points are too sparse to follow it
let period = 0.8e-6
let weight = 16*sin(pi*frequency*period/2)^4
let weight = weight*(frequency lt 1/period) + 6*(frequency ge 1/period)
let threshold_power = integ({$threshold_plot}.onoise_spectrum^2*{$response_plot}.response^2*weight)
let comparator_power = integ(comparator_density^2*weight)
let last = length(weight) - 1
let threshold_total = sqrt(threshold_power[last])
let comparator_total = sqrt(comparator_power[last])
let slope = $ramp_text/$cap_text
let jitter = sqrt(threshold_total^2 + comparator_total^2)/slope*1e12
let threshold_uv = threshold_total*1e6
let comparator_uv = comparator_total*1e6
let slope_v_per_us = slope*1e-6
echo "threshold_noise_uv = $&threshold_uv"
echo "comparator_noise_uv = $&comparator_uv"
echo "slope_v_per_us = $&slope_v_per_us"
echo "rms_ps = $&jitter"
.endc
.end
