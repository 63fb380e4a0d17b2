aboard-tick x loop stability on osc_core with the vmid network of the macro
.include ../cells/aboard_tick.spice

.param rvmid=200
.param rvmid_max=1000
.param threshold=0.3

* supplies and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vlogic vddl_src 0 {vddl}
rlogic vddl_src vddl 1
vhalf vmid_src 0 {vdd/2}
rmid vmid_src vmid {rvmid}
ibias_src vdd_src ibias 10u
rbias_shunt vdd_src ibias 10meg
cbias_shunt vdd_src ibias 1p

* bias dac at code 32 or 63, its bits at vdd levels because the level shifters only pass a static code
* bit 5 is set in both bias states, bits 4 to 0 only at code 63
vbit_high bit_high 0 {vdd}
vbits_set bits_set 0 0
vbits_clear bits_clear 0 {vdd}
rt5 bit_high t5 1k
rt5b t5b 0 1k
rt4 bits_set t4 1k
rt4b bits_clear t4b 1k
rt3 bits_set t3 1k
rt3b bits_clear t3b 1k
rt2 bits_set t2 1k
rt2b bits_clear t2b 1k
rt1 bits_set t1 1k
rt1b bits_clear t1b 1k
rt0 bits_set t0 1k
rt0b bits_clear t0b 1k
xbias ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd 0 bias_dac

* fm input, low with no current at code 32 and high with 10 uA at code 63, the largest i1 of the macro
vfm_select fm_select_level 0 0
vfm_dump fm_dump_level 0 {vdd}
rfm_select fm_select_level fm_select 1k
rfm_dump fm_dump_level fm_dump 1k
ifm_src vdd_src ifm 0
rfm_shunt vdd_src ifm 10meg
cfm_shunt vdd_src ifm 1p
xfm ifm fm_select fm_dump i1 vdd 0 fm_input

* core with the vmid network of the macro
xcore vc vr q i1_core i2 ib1 ib2 vmid x vmid x vmid vdd 0 osc_core
vprobe_i1 i1 i1_core 0
vprobe_r vr r_top 0
xr r_top vmid 0 timing_r
xc vc vmid timing_c
xdecap_mid 0 vmid 0 0 sg13_hv_nmos w=200u l=11u ng=20
xdown q clk vddl vdd 0 level_down
cclk clk 0 50f
* the top's routes, as the whole extraction gives them (design notes, Drawn top and abstract)
xw_vc vc 0 cparasitic c=5.4f
xw_vr vr 0 cparasitic c=1.6f
xw_q q 0 cparasitic c=15f
xw_i1 i1 0 cparasitic c=37f
xw_i2 i2 0 cparasitic c=26f
xw_ib1 ib1 0 cparasitic c=20f
xw_ib2 ib2 0 cparasitic c=26f

* static point
* vc is held against vmid, so it follows vmid at ac as it does through c, and takes the o- current of the integrator
vhold_c vc vmid 0
* vr is held against vmid through lhold_r, a short while the schmitt balances and 1 H while the integrator
* balances, so that vr then reaches vmid at ac through r alone as in the macro
vhold_r hold_r vmid 0
lhold_r hold_r vr 1

* loop broken at the joined x ports, current and voltage injected in two runs
vprobe_return x return 0
vinject return junction 0 ac 1
vprobe_forward junction vmid 0
iinject 0 junction 0 ac 0

.csparam supply={vdd}
.csparam rvmid_typ={rvmid}
.csparam rvmid_top={rvmid_max}
.csparam threshold_v={threshold}

.control
* every sweep and ac point is a plot of its own, so with all nodes of the extracted core kept a run grew
* past 6 GB; only what the balance and the loop gain read is saved
save v(x) v(vmid) i(vprobe_return) i(vprobe_forward) i(vhold_c) i(vprobe_r) i(vhold_r) i(vprobe_i1)
set reference = $curplot
let failed = 0
let resistances = vector(2)
let resistances[0] = rvmid_typ
let resistances[1] = rvmid_top
let group_sign = vector(4)
let group_sign[0] = 1
let group_sign[1] = -1
let group_sign[2] = 1
let group_sign[3] = -1
let group_pm = vector(16)
let group_peak = vector(16)
let quiet_peak = vector(2)*0
let quiet_points = vector(2)*0
let trip_pm = vector(2)*0+180
let trip_peak = vector(2)*0

* input offsets from the balance of the dvccta under test, x linear with z on a clamp
* the last three sit inside the trip window, where z leaves its clamps and the o- current returns to vmid
* through c; they are printed apart because the inputs pass through that window only during a flip
let offsets = vector(13)
let offsets[0] = 100u
let offsets[1] = 300u
let offsets[2] = 500u
let offsets[3] = 1m
let offsets[4] = 3m
let j = 5
while j < 10
  let offsets[j] = -offsets[j-5]
  let j = j+1
end
let offsets[10] = 0
let offsets[11] = 20u
let offsets[12] = -20u

let s = 0
while s < 2
  * code 32 with fm low and no fm current, then code 63 with fm high and 10 uA
  if s = 0
    alter vbits_set dc = 0
    alter vbits_clear dc = $&supply
    alter vfm_select dc = 0
    alter vfm_dump dc = $&supply
    alter ifm_src dc = 0
  else
    alter vbits_set dc = $&supply
    alter vbits_clear dc = 0
    alter vfm_select dc = $&supply
    alter vfm_dump dc = 0
    alter ifm_src dc = 10u
  end
  op
  let i1_ua = 1e6*i(vprobe_i1)
  if s = 0
    echo "i1_mid_ua = $&i1_ua"
  else
    echo "i1_full_ua = $&i1_ua"
  end
  setplot $reference

  let r = 0
  while r < 2
    let resistance = resistances[r]
    alter rmid = $&resistance

    let g = 0
    while g < 4
      let slot = 8*s+4*r+g
      let group_pm[slot] = 180
      let group_peak[slot] = 0
      let level = group_sign[g]*threshold_v

      * integrator balanced with the schmitt held off by vc at one threshold, or the reverse
      if g < 2
        alter lhold_r = 1
        alter vhold_c dc = $&level
        set swept = vhold_r
        set sweep_start = -20m
        set sweep_stop = 20m
      else
        alter lhold_r = 1e-12
        alter vhold_r dc = $&level
        let start = level-20m
        let stop = level+20m
        set swept = vhold_c
        set sweep_start = "$&start"
        set sweep_stop = "$&stop"
      end
      set sweep_step = 0.2m

      * the o- current's zero, where z crosses vmid: a coarse sweep in 0.2 mV steps, then a fine one in 1 uV
      * steps across the coarse step that holds it
      set found = 0
      foreach pass coarse fine
        if $found >= 0
          dc $swept $sweep_start $sweep_stop $sweep_step
          if g < 2
            let om = i(vhold_c)
          else
            let om = i(vprobe_r)+i(vhold_r)
          end
          let found = -1
          let k = 0
          while k < length(om)-1
            if found < 0
              if om[k]*om[k+1] <= 0
                if om[k] ne om[k+1]
                  let found = k
                end
              end
            end
            let k = k+1
          end
          set found = "$&found"
          if found < 0
            echo "error: no $pass balance found for group $&g at $&resistance ohm in bias state $&s"
            setplot $reference
            let failed = 1
          else
            let share = om[found]/(om[found]-om[found+1])
            let balance = ($sweep_start)+(found+share)*($sweep_step)
            let fine_start = ($sweep_start)+found*($sweep_step)
            let fine_stop = fine_start+($sweep_step)
            let fine_step = 1u
            set balance = "$&balance"
            set sweep_start = "$&fine_start"
            set sweep_stop = "$&fine_stop"
            set sweep_step = "$&fine_step"
            setplot $reference
          end
        end
      end

      * the loop at each offset
      let p = 0
      if $found < 0
        let p = 13
      end
      while p < 13
        if g < 2
          let setting = ($balance)+offsets[p]
          alter vhold_r dc = $&setting
        else
          let setting = ($balance)-offsets[p]
          alter vhold_c dc = $&setting
        end
        alter vinject acmag = 1
        alter iinject acmag = 0
        ac dec 25 100k 3g
        set voltage_plot = $curplot
        alter vinject acmag = 0
        alter iinject acmag = 1
        ac dec 25 100k 3g

* Middlebrook's double injection, both ratios taken from the return side towards the forward side
        let voltage_ratio = -{$voltage_plot}.v(x)/{$voltage_plot}.v(vmid)
        let current_ratio = -i(vprobe_return)/i(vprobe_forward)
        let loop_gain = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
        let magnitude = abs(loop_gain)
        let phase = 180/pi*cph(loop_gain)
        let last = length(magnitude)-1
        if magnitude[0] >= 1
          echo "error: loop gain at or above unity at the lowest frequency, group $&g, $&resistance ohm, bias state $&s"
          let {$reference}.failed = 1
        end
        if magnitude[last] >= 1
          echo "error: loop gain at or above unity at the highest frequency, group $&g, $&resistance ohm, bias state $&s"
          let {$reference}.failed = 1
        end

* every unity crossing, its phase interpolated and wrapped into -180 to 180 degrees
        let margin = 180
        let crossings = 0
        let k = 0
        while k < last
          if (magnitude[k]-1)*(magnitude[k+1]-1) <= 0
            if magnitude[k] ne magnitude[k+1]
              let share = (1-magnitude[k])/(magnitude[k+1]-magnitude[k])
              let crossing_phase = phase[k]+share*(phase[k+1]-phase[k])
              let wrapped = crossing_phase-360*floor((crossing_phase+180)/360)
              if 180-abs(wrapped) < margin
                let margin = 180-abs(wrapped)
              end
              let crossings = crossings+1
            end
          end
          let k = k+1
        end
        let peak = vecmax(magnitude)

        if p < 10
          let {$reference}.group_pm[slot] = min(margin, {$reference}.group_pm[slot])
          let {$reference}.group_peak[slot] = max(peak, {$reference}.group_peak[slot])
          if crossings = 0
            let {$reference}.quiet_peak[s] = max(peak, {$reference}.quiet_peak[s])
            let {$reference}.quiet_points[s] = {$reference}.quiet_points[s]+1
          end
        else
          let {$reference}.trip_pm[s] = min(margin, {$reference}.trip_pm[s])
          let {$reference}.trip_peak[s] = max(peak, {$reference}.trip_peak[s])
        end
        setplot $reference
        let p = p+1
      end
      let g = g+1
    end
    let r = r+1
  end
  let s = s+1
end

* figures only when every point was measured, for each bias state and then the worst of both
if failed = 0
  let base = 0
  foreach state mid full
    let names = 0
    foreach group integrator_high integrator_low schmitt_high schmitt_low
      let typical_pm = group_pm[base+names]
      let typical_peak = 20*log10(group_peak[base+names])
      let top_pm = group_pm[base+names+4]
      let top_peak = 20*log10(group_peak[base+names+4])
      echo "pm_{$group}_{$state}_deg = $&typical_pm"
      echo "peak_{$group}_{$state}_db = $&typical_peak"
      echo "pm_{$group}_{$state}_max_deg = $&top_pm"
      echo "peak_{$group}_{$state}_max_db = $&top_peak"
      let names = names+1
    end
    let index = base/8
    let state_pm = vecmin(group_pm[base,base+7])
    echo "pm_{$state}_deg = $&state_pm"
    if quiet_points[index] > 0
      let state_peak = 20*log10(quiet_peak[index])
      echo "peak_{$state}_db = $&state_peak"
    end
    let state_trip_pm = trip_pm[index]
    let state_trip_peak = 20*log10(trip_peak[index])
    echo "trip_pm_{$state}_deg = $&state_trip_pm"
    echo "trip_peak_{$state}_db = $&state_trip_peak"
    let base = base+8
  end
  let pm_deg = vecmin(group_pm)
  echo "pm_deg = $&pm_deg"
  if quiet_points[0]+quiet_points[1] > 0
    let peak_db = 20*log10(vecmax(quiet_peak))
    echo "peak_db = $&peak_db"
  else
    echo "error: every point crosses unity, so no peak without a crossover is given"
  end
  let worst_trip_pm = vecmin(trip_pm)
  let trip_peak_db = 20*log10(vecmax(trip_peak))
  echo "trip_pm_deg = $&worst_trip_pm"
  echo "trip_peak_db = $&trip_peak_db"
else
  echo "error: the x loop was not measured at every point, so no figure is given"
end
.endc
.end
