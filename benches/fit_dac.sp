bias_dac output currents at code 0, each bit alone and code 63, and the fm current added at code 32, loaded as in the macro
.include ../cells/bias_dac.spice
.include ../cells/fm_input.spice

.param ifm_low=1u
.param ifm_high=10u

* supply and bias source
vsupply vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 10meg
cbias_shunt vdd bias_settle 1p
vmeter_settle bias_settle ibias 0

* trim bits, set per code below
vbit5 t5_drive 0 0
vcomplement5 t5b_drive 0 {vdd}
vbit4 t4_drive 0 0
vcomplement4 t4b_drive 0 {vdd}
vbit3 t3_drive 0 0
vcomplement3 t3b_drive 0 {vdd}
vbit2 t2_drive 0 0
vcomplement2 t2b_drive 0 {vdd}
vbit1 t1_drive 0 0
vcomplement1 t1b_drive 0 {vdd}
vbit0 t0_drive 0 0
vcomplement0 t0b_drive 0 {vdd}
rt5 t5_drive t5 1k
rt5b t5b_drive t5b 1k
rt4 t4_drive t4 1k
rt4b t4b_drive t4b 1k
rt3 t3_drive t3 1k
rt3b t3b_drive t3b 1k
rt2 t2_drive t2 1k
rt2b t2b_drive t2b 1k
rt1 t1_drive t1 1k
rt1b t1b_drive t1b 1k
rt0 t0_drive t0 1k
rt0b t0b_drive t0b 1k

xdac ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd 0 bias_dac

* fm source metered at the pin, and the mode at vdd levels as its level_up delivers it
ifm_source vdd ifm_node 0
rfm_shunt vdd ifm_node 10meg
cfm_shunt vdd ifm_node 1p
vmeter_ifm ifm_node ifm 0
vselect select_drive 0 0
vdump dump_drive 0 {vdd}
rselect select_drive select 1k
rdump dump_drive dump 1k
xfm ifm select dump i1 vdd 0 fm_input

.csparam ifm_low={ifm_low}
.csparam ifm_high={ifm_high}

* the core's input diodes, the ta diode on i1 and i2 and the dvcc bias diode on ib1 and ib2
vmeter_i1 i1 i1_load 0
vmeter_i2 i2 i2_load 0
vmeter_ib1 ib1 ib1_load 0
vmeter_ib2 ib2 ib2_load 0
xload_i1 i1_load i1_load 0 0 sg13_hv_nmos w=16u l=30u
xload_i2 i2_load i2_load 0 0 sg13_hv_nmos w=16u l=30u
xload_ib1 ib1_load ib1_load 0 0 sg13_hv_nmos w=4u l=2u
xload_ib2 ib2_load ib2_load 0 0 sg13_hv_nmos w=4u l=2u

.control
* plain newton fails at -40 C, so gmin stepping comes first
option noopiter
op
set rail = $&v(vdd)
setplot const

foreach code 0 1 2 4 8 16 32 63
  let remainder = $code
  let weight = 32
  let bit = 5
  while bit >= 0
    let high = floor(remainder / weight)
    let remainder = remainder - high * weight
    let level = high * $rail
    let complement = (1 - high) * $rail
    set bit_text = $&bit
    alter vbit$bit_text dc = $&level
    alter vcomplement$bit_text dc = $&complement
    let weight = weight / 2
    let bit = bit - 1
  end

  op
  * a failed op ends in the transient fallback, which leaves the shunt capacitor charging
  let unsettled = abs(i(vmeter_settle) + v(bias_settle)*1e-12)
  if unsettled > 1e-12
    echo "Error: the operating point at code $code did not settle"
  end
  let i1_value = i(vmeter_i1)
  let i2_value = i(vmeter_i2)
  let ib1_value = i(vmeter_ib1)
  let ib2_value = i(vmeter_ib2)
  echo "i1_code$code = $&i1_value"
  echo "i2_code$code = $&i2_value"
  echo "ib1_code$code = $&ib1_value"
  echo "ib2_code$code = $&ib2_value"
  destroy all
end

* code 32 with fm low, then fm high with the source off the pin, at the low and the high fm current, and fm low
* at the high current
alter vbit5 dc = $rail
alter vcomplement5 dc = 0
foreach bit 4 3 2 1 0
  alter vbit$bit dc = 0
  alter vcomplement$bit dc = $rail
end
let ifm_values = vector(5)
let ifm_values[0] = 0
let ifm_values[1] = 0
let ifm_values[2] = ifm_low
let ifm_values[3] = ifm_high
let ifm_values[4] = ifm_high
let shunt_values = vector(5)
let shunt_values[0] = 1e15
let shunt_values[1] = 1e15
let shunt_values[2] = 10e6
let shunt_values[3] = 10e6
let shunt_values[4] = 10e6
let mode_values = vector(5)
let mode_values[0] = 0
let mode_values[1] = 1
let mode_values[2] = 1
let mode_values[3] = 1
let mode_values[4] = 0
let point = 0
foreach name base zero low high off
  let current = ifm_values[point]
  let select_level = mode_values[point] * $rail
  let dump_level = (1 - mode_values[point]) * $rail
  let shunt = shunt_values[point]
  alter rfm_shunt = $&shunt
  alter ifm_source dc = $&current
  alter vselect dc = $&select_level
  alter vdump dc = $&dump_level
  op
  let unsettled = abs(i(vmeter_settle) + v(bias_settle)*1e-12)
  if unsettled > 1e-12
    echo "Error: the operating point with fm $name did not settle"
  end
  let i1_value = i(vmeter_i1)
  let ifm_value = i(vmeter_ifm)
  echo "i1_fm_$name = $&i1_value"
  echo "ifm_fm_$name = $&ifm_value"
  destroy all
  let point = point + 1
end
.endc

.end
