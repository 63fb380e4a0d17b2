dvccta comparator testbench
.include ../cells/dvccta.spice

.param slew=1.6e6
.param span=0.1
.param ramp={2*span/slew}
* integrator current, 16 uA at code 32 and 23 uA at code 63 with full-scale fm
.param i1=16u
* common mode of the ramped y inputs about vmid
.param ycm=0

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply_aux supply_aux 0 {vdd}
rsupply_aux supply_aux vdd_aux 1
vhalf half 0 {vdd/2}
rmid half vmid 200
rmid_aux half vmid_aux 200

* bias currents, i1 and 10 uA for the two ta currents of the core
ita 0 ita {i1}
rita ita 0 10meg
cita ita 0 1p
iidv 0 idv 10u
ridv idv 0 10meg
cidv idv 0 1p
ita_low 0 ita_low 10u
rita_low ita_low 0 10meg
cita_low ita_low 0 1p
iidv_low 0 idv_low 10u
ridv_low idv_low 0 10meg
cidv_low idv_low 0 1p
ita_copy 0 ita_copy {i1}
rita_copy ita_copy 0 10meg
cita_copy ita_copy 0 1p
iidv_copy 0 idv_copy 10u
ridv_copy idv_copy 0 10meg
cidv_copy idv_copy 0 1p
ita_source 0 ita_source {i1}
rita_source ita_source 0 10meg
cita_source ita_source 0 1p
iidv_source 0 idv_source 10u
ridv_source idv_source 0 10meg
cidv_source idv_source 0 1p
ita_sink 0 ita_sink {i1}
rita_sink ita_sink 0 10meg
cita_sink ita_sink 0 1p
iidv_sink 0 idv_sink 10u
ridv_sink idv_sink 0 10meg
cidv_sink idv_sink 0 1p

* y1 ramps through y2 and back
vy2 y2 0 {vdd/2+ycm}
vramp y1 0 pwl(0 {vdd/2+ycm-span} 100n {vdd/2+ycm-span} {100n+ramp} {vdd/2+ycm+span} {400n+ramp} {vdd/2+ycm+span} {400n+2*ramp} {vdd/2+ycm-span})

* devices under test, z open as in the core, om held near vmid
xdut y1 y2 x_dut x_dut z om ita idv vmid vdd 0 dvccta
vprobe_x x_dut vmid 0
vprobe_om om om_hold 0
xdut_low y1 y2 x_low x_low z_low om_low ita_low idv_low vmid_aux vdd_aux 0 dvccta
vprobe_x_low x_low vmid_aux 0
vprobe_om_low om_low om_hold 0
vhold om_hold 0 {vdd/2}

* copy with z held at vmid, for the z branch current
xcopy y1 y2 x_copy x_copy z_copy om_copy ita_copy idv_copy vmid_aux vdd_aux 0 dvccta
vprobe_x_copy x_copy vmid_aux 0
vprobe_z z_copy vmid_aux 0
vprobe_om_copy om_copy om_hold 0

* static copies in each output state, om swept after the transient
vhigh y_high half 0.1
vlow y_low half -0.1
xsource y_high half x_source x_source z_source om_source ita_source idv_source vmid_aux vdd_aux 0 dvccta
vprobe_x_source x_source vmid_aux 0
vprobe_om_source om_source om_sweep 0
xsink y_low half x_sink x_sink z_sink om_sink ita_sink idv_sink vmid_aux vdd_aux 0 dvccta
vprobe_x_sink x_sink vmid_aux 0
vprobe_om_sink om_sink om_sweep 0
vsweep om_sweep 0 {vdd/2}

.csparam i1_amps={i1}

.control
save v(y1) v(y2) v(half) v(ita) v(ita_low) i(vprobe_x) i(vprobe_z) i(vprobe_om) i(vprobe_om_low) i(vsupply) v(om_sweep) i(vprobe_om_source) i(vprobe_om_sink)
* the x and z current peaks carry the trapezoidal rule's point-to-point ringing, which a step above 0.05 ns
* lets grow by up to 1 %, so the step stays and the run ends once the second flip has settled
tran 0.05n 700n

let x_current = abs(i(vprobe_x))
let z_current = abs(i(vprobe_z))
meas tran x_peak max x_current
meas tran z_peak max z_current

* output current reversal after each crossing
meas tran cross_up when v(y1)=v(y2) rise=1
meas tran cross_down when v(y1)=v(y2) fall=1
meas tran flip_up when i(vprobe_om)=0 cross=1
meas tran flip_down when i(vprobe_om)=0 cross=2
meas tran flip_up_low when i(vprobe_om_low)=0 cross=1
meas tran flip_down_low when i(vprobe_om_low)=0 cross=2

* held currents, om sources after the rising crossing
meas tran source_held avg i(vprobe_om) from=350n to=390n
meas tran sink_held avg i(vprobe_om) from=50n to=90n
meas tran source_held_low avg i(vprobe_om_low) from=350n to=390n
meas tran sink_held_low avg i(vprobe_om_low) from=50n to=90n
meas tran ita_volts avg v(ita) from=50n to=90n
meas tran ita_low_volts avg v(ita_low) from=50n to=90n
meas tran idd_sink avg i(vsupply) from=50n to=90n
meas tran idd_source avg i(vsupply) from=350n to=390n

* the ta diodes take the source current less the 10 meg shunt
let ita_amps = i1_amps-ita_volts/10e6
let ita_low_amps = 10e-6-ita_low_volts/10e6
let ix_max_ua = x_peak*1e6
let iz_max_ua = z_peak*1e6
let td_rise_ns = (flip_up-cross_up)*1e9
let td_fall_ns = (flip_down-cross_down)*1e9
let td_ns = (td_rise_ns+td_fall_ns)/2
let td_low_ns = (flip_up_low-cross_up+flip_down_low-cross_down)*0.5e9
let om_source_ua = source_held*1e6
let om_sink_ua = -sink_held*1e6
let om_diff_pct = 100*(source_held+sink_held)/ita_amps
let om_mean_pct = 100*((source_held-sink_held)/2-ita_amps)/ita_amps
let om_diff_low_pct = 100*(source_held_low+sink_held_low)/ita_low_amps
let om_mean_low_pct = 100*((source_held_low-sink_held_low)/2-ita_low_amps)/ita_low_amps
let idd_ua = -(idd_sink+idd_source)*0.5e6
print ix_max_ua iz_max_ua td_rise_ns td_fall_ns td_ns td_low_ns
print om_source_ua om_sink_ua om_diff_pct om_mean_pct om_diff_low_pct om_mean_low_pct idd_ua

* om compliance, current change over vmid +-0.35 V and +-0.45 V
let mid = v(half)[0]
let sweep_low = mid-0.45
let sweep_high = mid+0.45
dc vsweep $&sweep_low $&sweep_high 0.01
let source_curve = i(vprobe_om_source)
let sink_curve = -i(vprobe_om_sink)
let source_mid = source_curve[45]
let sink_mid = sink_curve[45]
* points 10 to 80 span vmid +-0.35 V
let source_near = source_curve[10,80]
let sink_near = sink_curve[10,80]
let flat_source = vecmax(abs(source_near-source_mid))/source_mid
let flat_sink = vecmax(abs(sink_near-sink_mid))/sink_mid
let range_source = vecmax(abs(source_curve-source_mid))/source_mid
let range_sink = vecmax(abs(sink_curve-sink_mid))/sink_mid
let om_flat_pct = 50*(flat_source+flat_sink+abs(flat_source-flat_sink))
let om_range_pct = 50*(range_source+range_sink+abs(range_source-range_sink))
print om_flat_pct om_range_pct
.endc
.end
