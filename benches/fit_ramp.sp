osc_core with its dac, the capacitor voltage forced through both thresholds at the loop's ramp rate and slowly
.include ../cells/osc_core.spice
.include ../cells/bias_dac.spice
.include ../cells/level_down.spice
.include ../cells/timing.spice

.param trim=32
.param tpower=200n
* the dac's gate lines settle to 0.01 % of i1 within about 7 us
.param tsettle=8u

* threshold estimate, fast and slow ramp rates in V/s, and a loop delay guess for the apexes
* the apexes should lie at or beyond the true reversal points, because the charge of each flip is counted up to
* the next threshold and must not reach into the next forced flip
.param threshold=0.3
.param slope=1.6e6
.param slow=5e4
.param lag=30n
.param apex={threshold+slope*lag}
.param window=0.03
.param far={threshold+0.2}
.param half={2*apex/slope}
.param max_step=4n

* schedule of the capacitor voltage against vmid
.param t_high={tsettle+1u}
.param t_cap={t_high+threshold/(2*slope)}
.param t_cap_end={t_cap+threshold/(2*slope)}
.param t_first={t_cap_end+0.2u}
.param t_apex1={t_first+apex/slope}
.param t_apex2={t_apex1+half}
.param t_apex3={t_apex2+half}
.param t_apex4={t_apex3+half}
.param t_apex5={t_apex4+half}
.param t_last={t_apex5+apex/slope}
.param t_low={t_last+1u}
.param t_slow_down_start={t_low+0.5u}
.param t_slow_down_end={t_slow_down_start+2*window/slow}
.param t_slow_up_start={t_slow_down_end+0.7u}
.param t_slow_up_end={t_slow_up_start+2*window/slow}
.param t_stop={t_slow_up_end+0.2u}

* supplies and references, powered up over 200 ns from zero
vsupply vdd_src 0 pwl(0 0 {tpower} {vdd})
rsupply vdd_src vdd 1
vlogic vddl_src 0 pwl(0 0 {tpower} {vddl})
rlogic vddl_src vddl 1
vhalf vmid_src 0 pwl(0 0 {tpower} {vdd/2})
rmid vmid_src vmid 200
ibias_src vdd_src ibias pwl(0 0 {tpower} 10u)
rbias_shunt vdd_src ibias 10meg
cbias_shunt vdd_src ibias 1p

* static trim code at vdd levels, as level_up delivers it, rising with the supply
vtrim5 t5 0 pwl(0 0 {tpower} {vdd*floor(trim/32)})
vtrim4 t4 0 pwl(0 0 {tpower} {vdd*(floor(trim/16)-2*floor(trim/32))})
vtrim3 t3 0 pwl(0 0 {tpower} {vdd*(floor(trim/8)-2*floor(trim/16))})
vtrim2 t2 0 pwl(0 0 {tpower} {vdd*(floor(trim/4)-2*floor(trim/8))})
vtrim1 t1 0 pwl(0 0 {tpower} {vdd*(floor(trim/2)-2*floor(trim/4))})
vtrim0 t0 0 pwl(0 0 {tpower} {vdd*(trim-2*floor(trim/2))})
vtrim5b t5b 0 pwl(0 0 {tpower} {vdd*(1-floor(trim/32))})
vtrim4b t4b 0 pwl(0 0 {tpower} {vdd*(1-floor(trim/16)+2*floor(trim/32))})
vtrim3b t3b 0 pwl(0 0 {tpower} {vdd*(1-floor(trim/8)+2*floor(trim/16))})
vtrim2b t2b 0 pwl(0 0 {tpower} {vdd*(1-floor(trim/4)+2*floor(trim/8))})
vtrim1b t1b 0 pwl(0 0 {tpower} {vdd*(1-floor(trim/2)+2*floor(trim/4))})
vtrim0b t0b 0 pwl(0 0 {tpower} {vdd*(1-trim+2*floor(trim/2))})

xbias ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd 0 bias_dac
xcore vc vr q i1 i2 ib1 ib2 vmid vmid vmid vmid vmid vdd 0 osc_core
xdown q clk vddl vdd 0 level_down
cclk clk 0 50f
xdecap_mid 0 vmid 0 0 sg13_hv_nmos w=200u l=11u ng=20

* r through a meter, and c replaced by the forcing source
* settle high, static high, a small up and down ramp for the node capacitance, five flips at the loop's rate,
* static low, then both thresholds slowly
vmeter_r vr vr_r 0
xr vr_r vmid 0 timing_r
vforce drive vmid pwl(0 0 {tpower} {-far} {tsettle} {-far} {tsettle+0.4u} 0 {t_high} 0
+ {t_cap} {threshold/2} {t_cap_end} 0 {t_first} 0 {t_apex1} {apex} {t_apex2} {-apex} {t_apex3} {apex}
+ {t_apex4} {-apex} {t_apex5} {apex} {t_last} 0 {t_low} 0 {t_low+0.3u} {window-threshold}
+ {t_slow_down_start} {window-threshold} {t_slow_down_end} {-threshold-window}
+ {t_slow_down_end+0.2u} {-threshold-window} {t_slow_down_end+0.5u} {threshold-window}
+ {t_slow_up_start} {threshold-window} {t_slow_up_end} {threshold+window} {t_stop} {threshold+window})
vmeter_c drive vc 0

* estimated wire loads of the top level
xw_vc vc 0 cparasitic c=40f
xw_vr vr 0 cparasitic c=30f
xw_q q 0 cparasitic c=10f
xw_i1 i1 0 cparasitic c=20f
xw_i2 i2 0 cparasitic c=20f
xw_ib1 ib1 0 cparasitic c=20f
xw_ib2 ib2 0 cparasitic c=20f

.csparam t_high={t_high}
.csparam t_cap={t_cap}
.csparam t_cap_end={t_cap_end}
.csparam t_first={t_first}
.csparam t_apex1={t_apex1}
.csparam t_apex2={t_apex2}
.csparam t_apex3={t_apex3}
.csparam t_apex4={t_apex4}
.csparam t_apex5={t_apex5}
.csparam t_last={t_last}
.csparam t_low={t_low}
.csparam t_slow_down_start={t_slow_down_start}
.csparam t_slow_down_end={t_slow_down_end}
.csparam t_slow_up_start={t_slow_up_start}
.csparam t_slow_up_end={t_slow_up_end}
.csparam t_stop={t_stop}
.csparam slope={slope}
.csparam slow={slow}
.csparam threshold={threshold}
.csparam max_step={max_step}

.control
save v(vc) v(vmid) i(vmeter_c) i(vmeter_r)
* the step limit keeps the quiet stretches cheap, and the flips take their own small steps
tran 1n $&t_stop 0 $&max_step uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ramp.txt v(vc) v(vmid) i(vmeter_c) i(vmeter_r)
echo "t_high = $&t_high"
echo "t_cap = $&t_cap"
echo "t_cap_end = $&t_cap_end"
echo "t_first = $&t_first"
echo "t_apex1 = $&t_apex1"
echo "t_apex2 = $&t_apex2"
echo "t_apex3 = $&t_apex3"
echo "t_apex4 = $&t_apex4"
echo "t_apex5 = $&t_apex5"
echo "t_last = $&t_last"
echo "t_low = $&t_low"
echo "t_slow_down_start = $&t_slow_down_start"
echo "t_slow_down_end = $&t_slow_down_end"
echo "t_slow_up_start = $&t_slow_up_start"
echo "t_slow_up_end = $&t_slow_up_end"
echo "t_stop = $&t_stop"
echo "slope = $&slope"
echo "slow = $&slow"
echo "threshold = $&threshold"
.endc

.end
