aboard-tick macro stepped through the trim codes that the model is compared at, then through two fm currents at code 32
.include ../cells/aboard_tick.spice

.param ifm_low=1u
.param ifm_high=10u
.param rvmid=200
.param tpower=200n
.param tsettle=6u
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
ifm_src vdd_src source_meter pwl(0 0 1 0)
vmeter_source source_meter ifm_source 0
rfm_shunt vdd_src ifm_source 10meg
cfm_shunt vdd_src ifm_source 1p
vmeter_ifm ifm_source ifm 0
vfm fm_level 0 pwl(0 0 1 0)
rfm fm_level fm 1k

* trim code, from code 0 on
vtrim5 s5 0 pwl(0 0 1 0)
vtrim4 s4 0 pwl(0 0 1 0)
vtrim3 s3 0 pwl(0 0 1 0)
vtrim2 s2 0 pwl(0 0 1 0)
vtrim1 s1 0 pwl(0 0 1 0)
vtrim0 s0 0 pwl(0 0 1 0)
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
.csparam ifm_low={ifm_low}
.csparam ifm_high={ifm_high}

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vmeter_source) i(vmeter_ifm) v(fm_level) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)

* the run pauses on rising edges of clk, and each change is written into its sources' pwl while paused, so that
* it falls at a chosen phase of the period just begun. waits counts the edges before each change and after the last.
compose waits values 2 3 3 3 3 3 3
compose phases values 0.1 0.1 0.1 0.1 0.1 0.1
compose codes values 16 48 63 32 32 32
compose currents values 0 0 0 0 $&ifm_low $&ifm_high
compose modes values 0 0 0 0 1 1
let changes = length(phases)
let half_logic = logic/2
let low_logic = 0.2*logic
let high_logic = 0.8*logic
let current = 0
let mode = 0
set current_points = ( 0 0 )
set mode_points = ( 0 0 )
let code = 0
set bit5_points = ( 0 0 )
set bit4_points = ( 0 0 )
set bit3_points = ( 0 0 )
set bit2_points = ( 0 0 )
set bit1_points = ( 0 0 )
set bit0_points = ( 0 0 )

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

  * trim bits of the old and the new code
  let next_code = codes[change]
  let old5 = floor(code/32)*logic
  let old4 = (floor(code/16) - 2*floor(code/32))*logic
  let old3 = (floor(code/8) - 2*floor(code/16))*logic
  let old2 = (floor(code/4) - 2*floor(code/8))*logic
  let old1 = (floor(code/2) - 2*floor(code/4))*logic
  let old0 = (code - 2*floor(code/2))*logic
  let new5 = floor(next_code/32)*logic
  let new4 = (floor(next_code/16) - 2*floor(next_code/32))*logic
  let new3 = (floor(next_code/8) - 2*floor(next_code/16))*logic
  let new2 = (floor(next_code/4) - 2*floor(next_code/8))*logic
  let new1 = (floor(next_code/2) - 2*floor(next_code/4))*logic
  let new0 = (next_code - 2*floor(next_code/2))*logic
  set bit5_points = ( $bit5_points $&start $&old5 $&finish $&new5 )
  set bit4_points = ( $bit4_points $&start $&old4 $&finish $&new4 )
  set bit3_points = ( $bit3_points $&start $&old3 $&finish $&new3 )
  set bit2_points = ( $bit2_points $&start $&old2 $&finish $&new2 )
  set bit1_points = ( $bit1_points $&start $&old1 $&finish $&new1 )
  set bit0_points = ( $bit0_points $&start $&old0 $&finish $&new0 )
  alter @vtrim5[pwl] = [ $bit5_points ]
  alter @vtrim4[pwl] = [ $bit4_points ]
  alter @vtrim3[pwl] = [ $bit3_points ]
  alter @vtrim2[pwl] = [ $bit2_points ]
  alter @vtrim1[pwl] = [ $bit1_points ]
  alter @vtrim0[pwl] = [ $bit0_points ]
  let code = next_code
  let change = change + 1
end

delete all
wrdata fit_macro.txt v(clk) i(vmeter_source) i(vmeter_ifm) v(fm_level) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
.endc
.end
