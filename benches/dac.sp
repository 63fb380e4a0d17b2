bias_dac trim steps over all 64 codes
.include ../cells/bias_dac.spice

* supply and meter
vsupply supply 0 {vdd}
rsupply supply vdd_meter 1
vmeter_dd vdd_meter vdd 0

* ibias source
ibias_source supply ibias 10u
rbias_shunt supply ibias 10meg
cbias_shunt supply bias_settle 1p
vmeter_settle bias_settle ibias 0

* trim bits, code 0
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

* core input diodes
vmeter_i1 i1 i1_load 0
vmeter_i2 i2 i2_load 0
vmeter_ib1 ib1 ib1_load 0
vmeter_ib2 ib2 ib2_load 0
xload_i1 i1_load i1_load 0 0 sg13_hv_nmos w=16u l=30u
xload_i2 i2_load i2_load 0 0 sg13_hv_nmos w=16u l=30u
xload_ib1 ib1_load ib1_load 0 0 sg13_hv_nmos w=4u l=2u ng=1
xload_ib2 ib2_load ib2_load 0 0 sg13_hv_nmos w=4u l=2u ng=1

.control
* plain newton from zero fails at -40 C and then costs seconds an op, so start with gmin stepping
option noopiter
op
set rail = $&v(supply)
setplot const
let current = vector(64)
let failures = 0
let code = 0

* code sweep
while code < 64
  let remainder = code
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
  let unsettled = abs(i(vmeter_settle) + v(bias_settle)*1e-12)
  let sample = i(vmeter_i1)
  let i2_sample = i(vmeter_i2)
  let ib1_sample = i(vmeter_ib1)
  let ib2_sample = i(vmeter_ib2)
  let own_sample = i(vmeter_dd) - i(vmeter_i1) - i(vmeter_i2) - i(vmeter_ib1) - i(vmeter_ib2)
  set unsettled_text = $&unsettled
  set sample_text = $&sample
  set i2_text = $&i2_sample
  set ib1_text = $&ib1_sample
  set ib2_text = $&ib2_sample
  set own_text = $&own_sample
  setplot const
  destroy all

  * the transient fallback of a failed op leaves the shunt capacitor charging
  * the meter also carries the 1 pA/V that rshunt=1e12 draws from its node, which is added back before the test
  if $unsettled_text > 1e-12
    let failures = failures + 1
  end
  let current[code] = $sample_text
  if code = 32
    let i2_mid = $i2_text
    let ib1_mid = $ib1_text
    let ib2_mid = $ib2_text
    let own_mid = $own_text
  end
  let code = code + 1
end

* step figures
* a current step bounds the frequency step from above, because the comparator delay only shrinks it
if failures = 0
  let step = 100 * (current[1,63] - current[0,62]) / current[0,62]
  let step_max = vecmax(step)
  let step_min = vecmin(step)

  * lower code of the largest and of the smallest step
  let step_max_code = -1
  let step_min_code = -1
  let index = 0
  while index < 63
    if step[index] = step_max
      let step_max_code = index
    end
    if step[index] = step_min
      let step_min_code = index
    end
    let index = index + 1
  end

  let i1_code0 = 1e6 * current[0]
  let i1_code32 = 1e6 * current[32]
  let i1_code63 = 1e6 * current[63]
  let i2_value = 1e6 * i2_mid
  let ib1_value = 1e6 * ib1_mid
  let ib2_value = 1e6 * ib2_mid
  let idd_value = 1e6 * own_mid
  echo "step_max_pct = $&step_max"
  echo "step_min_pct = $&step_min"
  echo "step_max_code = $&step_max_code"
  echo "step_min_code = $&step_min_code"
  echo "i1_code0_ua = $&i1_code0"
  echo "i1_code32_ua = $&i1_code32"
  echo "i1_code63_ua = $&i1_code63"
  echo "i2_ua = $&i2_value"
  echo "ib1_ua = $&ib1_value"
  echo "ib2_ua = $&ib2_value"
  echo "idd_ua = $&idd_value"
else
  echo "Error: the operating point failed at $&failures codes"
end
.endc

.end
