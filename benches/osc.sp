aboard-tick oscillator, whole macro
.include ../cells/aboard_tick.spice

.param trim=32
.param ifm=0
.param fm=0
.param rvmid=200
.param tpower=200n

* supplies and references, powered up over 200 ns from zero
* the run starts from zero rather than from an operating point, which ngspice does not find reliably for the
* whole oscillator, and the first periods after power-up are left out of the measurement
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

* static trim code from vddl levels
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

* next stage on clk
cclk clk 0 50f
xnext clk_next clk vddl 0 sg13g2_buf_1

.csparam half_logic={vddl/2}
.csparam logic={vddl}

.control
save v(clk) i(vsupply) v(xdut.vc) v(vmid)
tran 1n 10.5u uic

* three periods once the bias lines have settled from power-up, which takes up to about 4 us
meas tran t_first when v(clk)=$&half_logic rise=1 td=5u
meas tran t_last when v(clk)=$&half_logic rise=4 td=5u
meas tran t_fall when v(clk)=$&half_logic fall=1 td=$&t_first
meas tran i_mean avg i(vsupply) from=$&t_first to=$&t_last
let period = (t_last - t_first)/3

* settled levels in the middle of the high and the low phase
let t_high = t_first + period/4
let t_low = t_first + 3*period/4
meas tran clk_high find v(clk) at=$&t_high
meas tran clk_low find v(clk) at=$&t_low

* capacitor swing about vmid, both peaks
let vc_swing = v(xdut.vc) - v(vmid)
meas tran vc_top max vc_swing from=$&t_first to=$&t_last
meas tran vc_bottom min vc_swing from=$&t_first to=$&t_last

let freq = 1e-6/period
let duty = 100*(t_fall - t_first)/period
let idd = -1e3*i_mean
let swing = 100*(clk_high - clk_low)/$&logic
let vc_high = 1e3*vc_top
let vc_low = 1e3*vc_bottom
echo "freq_mhz = $&freq"
echo "duty_pct = $&duty"
echo "idd_ma = $&idd"
echo "swing_pct = $&swing"
echo "vc_high_mv = $&vc_high"
echo "vc_low_mv = $&vc_low"
.endc
.end
