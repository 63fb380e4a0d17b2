aboard-tick fm current stepped between 1 and 10 uA at four phases of the period in each direction
.include ../cells/aboard_tick.spice

.param trim=32
.param ifm_low=1u
.param ifm_high=10u
.param rvmid=200
.param tpower=200n
.param tsettle=5u
.param tedge=5n
.param tend=40u

vsupply vdd_src 0 pwl(0 0 {tpower} {vdd})
rsupply vdd_src vdd 1
vlogic vddl_src 0 pwl(0 0 {tpower} {vddl})
rlogic vddl_src vddl 1
vhalf vmid_src 0 pwl(0 0 {tpower} {vdd/2})
rmid vmid_src vmid {rvmid}
ibias_src vdd_src ibias pwl(0 0 {tpower} 10u)
rbias_shunt vdd_src ibias 10meg
cbias_shunt vdd_src ibias 1p

* fm source, metered on its own and at the pin
ifm_src vdd_src source_meter pwl(0 0 {tpower} {ifm_low})
vmeter_source source_meter ifm_source 0
rfm_shunt vdd_src ifm_source 10meg
cfm_shunt vdd_src ifm_source 1p
vmeter_ifm ifm_source ifm 0
vfm fm_level 0 pwl(0 0 {tpower} {vddl})
rfm fm_level fm 1k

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

xdut vdd 0 vddl ibias vmid ifm trim5 trim4 trim3 trim2 trim1 trim0 fm clk aboard_tick

cclk clk 0 50f
xnext clk_next clk vddl 0 sg13g2_buf_1

.csparam logic={vddl}
.csparam tsettle={tsettle}
.csparam tedge={tedge}
.csparam tend={tend}
.csparam tpower={tpower}
.csparam ifm_low={ifm_low}
.csparam ifm_high={ifm_high}

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vmeter_source) i(vmeter_ifm) v(fm_level)

* the run pauses on rising edges of clk, and each change is written into its sources' pwl while paused, so that
* it falls at a chosen phase of the period just begun. waits counts the edges before each change and after the last.
* the first step up and the last step down wait for three edges, so their second whole period gives the
* settled period at each level; the others give only the period that holds them and the first whole one
compose waits values 3 3 2 2 2 2 2 2 3
compose phases values 0.125 0.125 0.375 0.375 0.625 0.625 0.875 0.875
compose currents values $&ifm_high $&ifm_low $&ifm_high $&ifm_low $&ifm_high $&ifm_low $&ifm_high $&ifm_low
compose modes values 1 1 1 1 1 1 1 1
let changes = length(phases)
let half_logic = logic/2
let low_logic = 0.2*logic
let high_logic = 0.8*logic
let current = ifm_low
let mode = logic
set current_points = ( 0 0 $&tpower $&current )
set mode_points = ( 0 0 $&tpower $&mode )

stop when time > $&tsettle
tran 1n $&tend uic

* resume on a run that has ended would start a new one, so a clock that stops ends the deck instead
let change = 0
while change <= changes
  let edges = 0
  while edges < waits[change]
    delete all
    stop when v(clk) < $&low_logic
    resume
    if time[length(time)-1] >= tend - 1n
      echo "Error: the clock stopped before change $&change"
      quit 1
    end
    delete all
    stop when v(clk) > $&high_logic
    resume
    if time[length(time)-1] >= tend - 1n
      echo "Error: the clock stopped before change $&change"
      quit 1
    end
    let edges = edges + 1
  end
  if change = changes
    break
  end

  meas tran edge_last when v(clk)=$&half_logic rise=last
  let edge_before = edge_last - 20n
  meas tran edge_prior when v(clk)=$&half_logic rise=last to=$&edge_before
  let start = edge_last + phases[change]*(edge_last - edge_prior) - tedge/2
  if start < time[length(time)-1] + 1n
    echo "Error: change $&change would fall in the past"
    quit 1
  end
  let finish = start + tedge
  let next_current = currents[change]
  let next_mode = modes[change]*logic
  set current_points = ( $current_points $&start $&current $&finish $&next_current )
  set mode_points = ( $mode_points $&start $&mode $&finish $&next_mode )
  alter @ifm_src[pwl] = [ $current_points ]
  alter @vfm[pwl] = [ $mode_points ]
  let current = next_current
  let mode = next_mode
  let change = change + 1
end

delete all
wrdata fm_step.txt v(clk) i(vmeter_source) i(vmeter_ifm) v(fm_level)
.endc
.end
