aboard-tick start-up on a 10 us supply ramp
.include ../cells/aboard_tick.spice

.param trim=32
.param ifm=0
.param fm=0
.param tramp=10u

* supply, mid-rail and bias all follow the ramp
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd 1
vlogic vddl_src 0 {vddl}
rlogic vddl_src vddl 1
vhalf vmid_src 0 pwl(0 0 {tramp} {vdd/2})
rmid vmid_src vmid 200
ibias_src vdd_src ibias pwl(0 0 {tramp} 10u)
rbias_shunt vdd_src ibias 10meg
cbias_shunt vdd_src ibias 1p

* fm current and mode, sunk and driven as ibias and the trim bits are
ifm_src vdd_src ifm pwl(0 0 {tramp} {ifm})
rfm_shunt vdd_src ifm 10meg
cfm_shunt vdd_src ifm 1p
vfm fm_level 0 {vddl*fm}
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

.control
set wr_singlescale
save v(vdd_src) v(clk)
tran 2n 16u uic
wrdata startup.txt v(vdd_src) v(clk)
.endc
.end
