dvcc x loop stability testbench
.include ../cells/dvccta.spice

* each copy is one dvccta wired as the integrator, y2 on vmid and y1 offset from the clean half supply
* the loop is broken between x and xs, one copy takes the voltage injection and the other the current injection

* voltage injection
vsupply_v supply_v 0 {vdd}
rsupply_v supply_v vdd_v 1
vhalf_v half_v 0 {vdd/2}
rmid_v half_v vmid_v 200
ita_v 0 ita_v 16u
rita_v ita_v 0 10meg
cita_v ita_v 0 1p
iidv_v 0 idv_v 10u
ridv_v idv_v 0 10meg
cidv_v idv_v 0 1p
vinput_v y1_v half_v 0
xdut_v y1_v vmid_v vmid_v xs_v z_v om_v ita_v idv_v vmid_v vdd_v 0 dvccta
vprobe_om_v om_v om_hold_v 0
vhold_v om_hold_v 0 {vdd/2}
vprobe_return_v vmid_v return_v 0
vinject_v return_v junction_v 0 ac 1
vprobe_forward_v junction_v xs_v 0
iinject_v 0 junction_v 0 ac 0

* current injection
vsupply_i supply_i 0 {vdd}
rsupply_i supply_i vdd_i 1
vhalf_i half_i 0 {vdd/2}
rmid_i half_i vmid_i 200
ita_i 0 ita_i 16u
rita_i ita_i 0 10meg
cita_i ita_i 0 1p
iidv_i 0 idv_i 10u
ridv_i idv_i 0 10meg
cidv_i idv_i 0 1p
vinput_i y1_i half_i 0
xdut_i y1_i vmid_i vmid_i xs_i z_i om_i ita_i idv_i vmid_i vdd_i 0 dvccta
vprobe_om_i om_i om_hold_i 0
vhold_i om_hold_i 0 {vdd/2}
vprobe_return_i vmid_i return_i 0
vinject_i return_i junction_i 0 ac 0
vprobe_forward_i junction_i xs_i 0
iinject_i 0 junction_i 0 ac 1

.control
save v(vmid_v) v(xs_v) i(vprobe_return_i) i(vprobe_forward_i)
let pm_all = vector(3)
let peak_all = vector(3)
let offsets = vector(3)
let offsets[1] = 0.3
let offsets[2] = -0.3
set reference = $curplot

let k = 0
while k < 3
  let offset = offsets[k]
  alter vinput_v dc = offset
  alter vinput_i dc = offset
  ac dec 40 1k 10g

  let voltage_gain = -v(vmid_v)/v(xs_v)
  let current_gain = i(vprobe_return_i)/i(vprobe_forward_i)
  let loop_gain = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
  let magnitude = abs(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  let {$reference}.peak_all[k] = vecmax(magnitude)

* a loop gain below unity at every frequency has no crossover and is given 180
  if vecmax(magnitude) < 1
    let {$reference}.pm_all[k] = 180
  else
    meas ac crossover when magnitude=1 fall=last
    meas ac phase_crossover find phase at=crossover
    let wrapped = phase_crossover-360*floor((phase_crossover+180)/360)
    let {$reference}.pm_all[k] = 180-abs(wrapped)
  end
  setplot $reference
  let k = k+1
end

let pm_mid_deg = pm_all[0]
let pm_high_deg = pm_all[1]
let pm_low_deg = pm_all[2]
let pm_deg = vecmin(pm_all)
let gain_peak_mid = peak_all[0]
let gain_peak_high = peak_all[1]
let gain_peak_low = peak_all[2]
print pm_mid_deg pm_high_deg pm_low_deg pm_deg gain_peak_mid gain_peak_high gain_peak_low
.endc
.end
