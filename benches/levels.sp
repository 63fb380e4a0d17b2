level shifters testbench

.include ../cells/level_up.spice
.include ../cells/level_down.spice

* supplies
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 1

* trim bit under test
vbit bit_source 0 pwl(0 0 1u 0 1.02u {vddl} 3u {vddl} 3.02u 0)
rbit bit_source bit 1k
xup bit y yb vddl vdd 0 level_up
cy y 0 10f
cyb yb 0 10f

* idle trim bits
rbit1 vddl bit1 1k
xup1 bit1 y1 yb1 vddl vdd 0 level_up
rbit2 vddl bit2 1k
xup2 bit2 y2 yb2 vddl vdd 0 level_up
rbit3 vddl bit3 1k
xup3 bit3 y3 yb3 vddl vdd 0 level_up
rbit4 0 bit4 1k
xup4 bit4 y4 yb4 vddl vdd 0 level_up
rbit5 0 bit5 1k
xup5 bit5 y5 yb5 vddl vdd 0 level_up
cy1 y1 0 10f
cyb1 yb1 0 10f
cy2 y2 0 10f
cyb2 yb2 0 10f
cy3 y3 0 10f
cyb3 yb3 0 10f
cy4 y4 0 10f
cyb4 yb4 0 10f
cy5 y5 0 10f
cyb5 yb5 0 10f

* oscillator state at 1.25 mhz
vq q_source 0 pulse(0 {vdd} 100n 3n 3n 397n 800n)
rq q_source q 100
xdown q clk vddl vdd 0 level_down
cclk clk 0 50f
xload out clk vddl 0 sg13g2_buf_1
cout out 0 5f

.tran 0.1n 9u

.csparam half_vdd={vdd/2}
.csparam half_vddl={vddl/2}
.csparam low_vddl={0.1*vddl}
.csparam high_vddl={0.9*vddl}

.control
run

* level_up
meas tran up_rise_s trig v(bit) val=$&half_vddl rise=1 targ v(y) val=$&half_vdd rise=1
meas tran up_fall_s trig v(bit) val=$&half_vddl fall=1 targ v(y) val=$&half_vdd fall=1
meas tran y_high find v(y) at=2.9u
meas tran yb_low find v(yb) at=2.9u
meas tran y_low find v(y) at=4.9u
meas tran yb_high find v(yb) at=4.9u
meas tran vdd_pin find v(vdd) at=4.9u
meas tran vddl_pin find v(vddl) at=5.1u

* level_down, one settled period
meas tran down_rise_s trig v(q) val=$&half_vdd td=4.85u rise=1 targ v(clk) val=$&half_vddl td=4.85u rise=1
meas tran down_fall_s trig v(q) val=$&half_vdd td=4.85u fall=1 targ v(clk) val=$&half_vddl td=4.85u fall=1
meas tran clk_high_s trig v(clk) val=$&half_vddl td=4.85u rise=1 targ v(clk) val=$&half_vddl td=4.85u fall=1
meas tran clk_period_s trig v(clk) val=$&half_vddl td=4.85u rise=1 targ v(clk) val=$&half_vddl td=4.85u rise=2
meas tran clk_top find v(clk) at=5.1u
meas tran clk_bottom find v(clk) at=5.5u
meas tran clk_edge_rise_s trig v(clk) val=$&low_vddl td=4.85u rise=1 targ v(clk) val=$&high_vddl td=4.85u rise=1
meas tran clk_edge_fall_s trig v(clk) val=$&high_vddl td=4.85u fall=1 targ v(clk) val=$&low_vddl td=4.85u fall=1

* supply currents over four whole periods
meas tran idd_a avg i(vvdd) from=5.7u to=8.9u
meas tran iddl_a avg i(vvddl) from=5.7u to=8.9u

let up_ok = (y_high gt 0.9*vdd_pin) and (yb_low lt 0.1*vdd_pin) and (y_low lt 0.1*vdd_pin) and (yb_high gt 0.9*vdd_pin)
let up_delay_ns = 1e9*up_rise_s
if up_fall_s gt up_rise_s
  let up_delay_ns = 1e9*up_fall_s
end
echo "up_ok = $&up_ok"
echo "up_delay_ns = $&up_delay_ns"
let down_rise_ns = 1e9*down_rise_s
let down_fall_ns = 1e9*down_fall_s
let down_skew_ns = down_rise_ns - down_fall_ns
let clk_swing_pct = 100*(clk_top - clk_bottom)/vddl_pin
let clk_duty_pct = 100*clk_high_s/clk_period_s
let clk_rise_ns = 1e9*clk_edge_rise_s
let clk_fall_ns = 1e9*clk_edge_fall_s
let idd_ua = -1e6*idd_a
let iddl_ua = -1e6*iddl_a
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "down_skew_ns = $&down_skew_ns"
echo "clk_swing_pct = $&clk_swing_pct"
echo "clk_duty_pct = $&clk_duty_pct"
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_fall_ns = $&clk_fall_ns"
echo "idd_ua = $&idd_ua"
echo "iddl_ua = $&iddl_ua"
.endc

.end
