aboard-tick trim code changed while the oscillator runs
.include ../cells/aboard_tick.spice

.param rvmid=200
.param ifm=0
.param fm=0
.param tpower=200n
* the first change waits until code 32 has settled from power-up
.param tstep1=8u
.param tstep2=23u
.param tedge=5n

vsupply vdd_src 0 pwl(0 0 {tpower} {vdd})
rsupply vdd_src vdd 1
vlogic vddl_src 0 pwl(0 0 {tpower} {vddl})
rlogic vddl_src vddl 1
vhalf vmid_src 0 pwl(0 0 {tpower} {vdd/2})
rmid vmid_src vmid {rvmid}
ibias_src vdd_src ibias pwl(0 0 {tpower} 10u)
rbias_shunt vdd_src ibias 10meg
cbias_shunt vdd_src ibias 1p

* fm current and mode, sunk and driven as ibias and the trim bits are
ifm_src vdd_src ifm pwl(0 0 {tpower} {ifm})
rfm_shunt vdd_src ifm 10meg
cfm_shunt vdd_src ifm 1p
vfm fm_level 0 {vddl*fm}
rfm fm_level fm 1k

* code 32, then 31 at tstep1 (every bit flips), then 63 at tstep2 (bit 5 alone, the largest current step)
vtrim5 s5 0 pwl(0 0 {tpower} {vddl} {tstep1} {vddl} {tstep1+tedge} 0 {tstep2} 0 {tstep2+tedge} {vddl})
vtrim4 s4 0 pwl(0 0 {tstep1} 0 {tstep1+tedge} {vddl})
vtrim3 s3 0 pwl(0 0 {tstep1} 0 {tstep1+tedge} {vddl})
vtrim2 s2 0 pwl(0 0 {tstep1} 0 {tstep1+tedge} {vddl})
vtrim1 s1 0 pwl(0 0 {tstep1} 0 {tstep1+tedge} {vddl})
vtrim0 s0 0 pwl(0 0 {tstep1} 0 {tstep1+tedge} {vddl})
rtrim5 s5 trim5 1k
rtrim4 s4 trim4 1k
rtrim3 s3 trim3 1k
rtrim2 s2 trim2 1k
rtrim1 s1 trim1 1k
rtrim0 s0 trim0 1k

xdut vdd 0 vddl ibias vmid ifm trim5 trim4 trim3 trim2 trim1 trim0 fm clk aboard_tick

cclk clk 0 50f
xnext clk_next clk vddl 0 sg13g2_buf_1

.csparam half_logic={vddl/2}

.control
save v(clk)
tran 1n 38u uic

* every period from 3 us on, by its starting edge, until the run ends
* a rise past the end of the run is not found and keeps the last value, which ends the loop
let edge = 1
let last = 0
while edge <= 60
  meas tran rise_at when v(clk)=$&half_logic rise=$&edge td=3u
  if rise_at <= last
    break
  end
  if edge > 1
    let period_ns = 1e9*(rise_at - last)
    let start_us = 1e6*last
    echo "period $&edge start_us = $&start_us period_ns = $&period_ns"
  end
  let last = rise_at
  let edge = edge + 1
end
let periods = edge - 2
echo "periods = $&periods"
.endc
.end
