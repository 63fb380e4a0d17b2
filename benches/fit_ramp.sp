osc_core with its dac, the capacitor voltage forced through both thresholds at the loop rates of two codes and slowly
.include ../cells/osc_core.spice
.include ../cells/bias_dac.spice
.include ../cells/level_down.spice
.include ../cells/timing_r.spice
.include ../cells/timing_c.spice

.param trim=0
.param second_trim=63
.param tpower=200n
* the dac's gate lines settle to 0.01 % of i1 within about 7 us from power-up, and within two periods of the
* oscillator after a code step
.param tsettle=8u
.param tstep=2.5u
.param tedge=5n

* threshold estimate, the loop's ramp rates at both codes and the slow rate in V/s, and a loop delay guess for
* the apexes
* the apexes should lie at or beyond the true reversal points, because the charge of each flip is counted up to
* the next threshold and must not reach into the next forced flip
.param threshold=0.3
.param slope=1.3e6
.param second_slope=2.2e6
.param slow=5e4
.param lag=30n
.param apex={threshold+slope*lag}
.param second_apex={threshold+second_slope*lag}
.param window=0.03
.param far={threshold+0.2}
.param half={2*apex/slope}
.param second_half={2*second_apex/second_slope}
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
.param t_first_end={t_apex5+apex/slope}
.param t_switch={t_first_end+1u}
.param t_turn={t_switch+0.2u}
.param t_turn_apex={t_turn+second_apex/second_slope}
.param t_turn_end={t_turn_apex+second_apex/second_slope}
.param t_second_high={t_turn_end+tstep}
.param t_second_first={t_second_high+0.2u}
.param t_second1={t_second_first+second_apex/second_slope}
.param t_second2={t_second1+second_half}
.param t_second3={t_second2+second_half}
.param t_second4={t_second3+second_half}
.param t_second5={t_second4+second_half}
.param t_last={t_second5+second_apex/second_slope}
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

* trim bits of both codes
.param first5={floor(trim/32)}
.param first4={floor(trim/16)-2*floor(trim/32)}
.param first3={floor(trim/8)-2*floor(trim/16)}
.param first2={floor(trim/4)-2*floor(trim/8)}
.param first1={floor(trim/2)-2*floor(trim/4)}
.param first0={trim-2*floor(trim/2)}
.param second5={floor(second_trim/32)}
.param second4={floor(second_trim/16)-2*floor(second_trim/32)}
.param second3={floor(second_trim/8)-2*floor(second_trim/16)}
.param second2={floor(second_trim/4)-2*floor(second_trim/8)}
.param second1={floor(second_trim/2)-2*floor(second_trim/4)}
.param second0={second_trim-2*floor(second_trim/2)}

* trim code at vdd levels, as level_up delivers it, rising with the supply and stepped to the second code
vtrim5 t5 0 pwl(0 0 {tpower} {vdd*first5} {t_switch} {vdd*first5} {t_switch+tedge} {vdd*second5})
vtrim4 t4 0 pwl(0 0 {tpower} {vdd*first4} {t_switch} {vdd*first4} {t_switch+tedge} {vdd*second4})
vtrim3 t3 0 pwl(0 0 {tpower} {vdd*first3} {t_switch} {vdd*first3} {t_switch+tedge} {vdd*second3})
vtrim2 t2 0 pwl(0 0 {tpower} {vdd*first2} {t_switch} {vdd*first2} {t_switch+tedge} {vdd*second2})
vtrim1 t1 0 pwl(0 0 {tpower} {vdd*first1} {t_switch} {vdd*first1} {t_switch+tedge} {vdd*second1})
vtrim0 t0 0 pwl(0 0 {tpower} {vdd*first0} {t_switch} {vdd*first0} {t_switch+tedge} {vdd*second0})
vtrim5b t5b 0 pwl(0 0 {tpower} {vdd*(1-first5)} {t_switch} {vdd*(1-first5)} {t_switch+tedge} {vdd*(1-second5)})
vtrim4b t4b 0 pwl(0 0 {tpower} {vdd*(1-first4)} {t_switch} {vdd*(1-first4)} {t_switch+tedge} {vdd*(1-second4)})
vtrim3b t3b 0 pwl(0 0 {tpower} {vdd*(1-first3)} {t_switch} {vdd*(1-first3)} {t_switch+tedge} {vdd*(1-second3)})
vtrim2b t2b 0 pwl(0 0 {tpower} {vdd*(1-first2)} {t_switch} {vdd*(1-first2)} {t_switch+tedge} {vdd*(1-second2)})
vtrim1b t1b 0 pwl(0 0 {tpower} {vdd*(1-first1)} {t_switch} {vdd*(1-first1)} {t_switch+tedge} {vdd*(1-second1)})
vtrim0b t0b 0 pwl(0 0 {tpower} {vdd*(1-first0)} {t_switch} {vdd*(1-first0)} {t_switch+tedge} {vdd*(1-second0)})

xbias ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd 0 bias_dac
xcore vc vr q i1 i2 ib1 ib2 vmid vmid vmid vmid vmid vdd 0 osc_core
xdown q clk vddl vdd 0 level_down
cclk clk 0 50f
xdecap_mid 0 vmid 0 0 sg13_hv_nmos w=200u l=11u ng=20

* r through a meter, and c replaced by the forcing source
* at the first code: settle high, static high, a small up and down ramp for the node capacitance, five flips at
* the loop's rate and static low
* at the second code: one flip to the high state, settle high, static high, five flips at the loop's rate and
* static low, then both thresholds slowly
vmeter_r vr vr_r 0
xr vr_r vmid 0 timing_r
vforce drive vmid pwl(0 0 {tpower} {-far} {tsettle} {-far} {tsettle+0.4u} 0 {t_high} 0
+ {t_cap} {threshold/2} {t_cap_end} 0 {t_first} 0 {t_apex1} {apex} {t_apex2} {-apex} {t_apex3} {apex}
+ {t_apex4} {-apex} {t_apex5} {apex} {t_first_end} 0 {t_turn} 0 {t_turn_apex} {-second_apex} {t_turn_end} 0
+ {t_second_first} 0 {t_second1} {second_apex} {t_second2} {-second_apex} {t_second3} {second_apex}
+ {t_second4} {-second_apex} {t_second5} {second_apex} {t_last} 0 {t_low} 0 {t_low+0.3u} {window-threshold}
+ {t_slow_down_start} {window-threshold} {t_slow_down_end} {-threshold-window}
+ {t_slow_down_end+0.2u} {-threshold-window} {t_slow_down_end+0.5u} {threshold-window}
+ {t_slow_up_start} {threshold-window} {t_slow_up_end} {threshold+window} {t_stop} {threshold+window})
vmeter_c drive vc 0

* the top's routes, as the whole extraction gives them (design notes, Drawn top and abstract)
xw_vc vc 0 cparasitic c=5.4f
xw_vr vr 0 cparasitic c=1.6f
xw_q q 0 cparasitic c=15f
xw_i1 i1 0 cparasitic c=37f
xw_i2 i2 0 cparasitic c=26f
xw_ib1 ib1 0 cparasitic c=20f
xw_ib2 ib2 0 cparasitic c=26f

.csparam t_high={t_high}
.csparam t_cap={t_cap}
.csparam t_cap_end={t_cap_end}
.csparam t_first={t_first}
.csparam t_apex1={t_apex1}
.csparam t_apex2={t_apex2}
.csparam t_apex3={t_apex3}
.csparam t_apex4={t_apex4}
.csparam t_apex5={t_apex5}
.csparam t_first_end={t_first_end}
.csparam t_switch={t_switch}
.csparam t_second_high={t_second_high}
.csparam t_second_first={t_second_first}
.csparam t_second1={t_second1}
.csparam t_second2={t_second2}
.csparam t_second3={t_second3}
.csparam t_second4={t_second4}
.csparam t_second5={t_second5}
.csparam t_last={t_last}
.csparam t_low={t_low}
.csparam t_slow_down_start={t_slow_down_start}
.csparam t_slow_down_end={t_slow_down_end}
.csparam t_slow_up_start={t_slow_up_start}
.csparam t_slow_up_end={t_slow_up_end}
.csparam t_stop={t_stop}
.csparam slope={slope}
.csparam second_slope={second_slope}
.csparam trim={trim}
.csparam second_trim={second_trim}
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
echo "t_first_end = $&t_first_end"
echo "t_switch = $&t_switch"
echo "t_second_high = $&t_second_high"
echo "t_second_first = $&t_second_first"
echo "t_second1 = $&t_second1"
echo "t_second2 = $&t_second2"
echo "t_second3 = $&t_second3"
echo "t_second4 = $&t_second4"
echo "t_second5 = $&t_second5"
echo "t_last = $&t_last"
echo "t_low = $&t_low"
echo "t_slow_down_start = $&t_slow_down_start"
echo "t_slow_down_end = $&t_slow_down_end"
echo "t_slow_up_start = $&t_slow_up_start"
echo "t_slow_up_end = $&t_slow_up_end"
echo "t_stop = $&t_stop"
echo "slope = $&slope"
echo "second_slope = $&second_slope"
echo "trim = $&trim"
echo "second_trim = $&second_trim"
echo "slow = $&slow"
echo "threshold = $&threshold"
.endc

.end
