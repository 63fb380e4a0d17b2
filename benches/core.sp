aboard-tick oscillator core alone, fed by its nominal bias currents at mid code
.include ../cells/osc_core.spice
.include ../cells/timing_r.spice
.include ../cells/timing_c.spice

.param tpower=200n

* supplies and references, powered up over 200 ns from zero
vsupply vdd_src 0 pwl(0 0 {tpower} {vdd})
rsupply vdd_src vdd 1
vhalf vmid_src 0 pwl(0 0 {tpower} {vdd/2})
rmid vmid_src vmid 200

* bias lines as the dac drives them at code 32, each with a pmos cascode's output resistance
ii1 vdd_src i1 pwl(0 0 {tpower} 16.5u)
ri1 vdd_src i1 100meg
ii2 vdd_src i2 pwl(0 0 {tpower} 10u)
ri2 vdd_src i2 100meg
iib1 vdd_src ib1 pwl(0 0 {tpower} 10u)
rib1 vdd_src ib1 100meg
iib2 vdd_src ib2 pwl(0 0 {tpower} 10u)
rib2 vdd_src ib2 100meg

* core with its timing r and c and the macro's vmid decoupling
xcore vc vr q i1 i2 ib1 ib2 vmid vmid vmid vmid vmid vdd 0 osc_core
xr vr vmid 0 timing_r
xc vc vmid timing_c
xdecap_mid 0 vmid 0 0 sg13_hv_nmos w=200u l=11u ng=20

* the first stage of level_down as the load on q
xload clk q 0 vdd 0 level_down_input
.subckt level_down_input out in vddl vdd vss
xn out in vss vss sg13_hv_nmos w=1u l=0.45u
xp out in vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends level_down_input

.csparam half={vdd/2}

.control
save v(q) i(vsupply)
tran 1n 8.5u uic

* three periods once the bias lines have settled
meas tran t_first when v(q)=$&half rise=1 td=4u
meas tran t_last when v(q)=$&half rise=4 td=4u
meas tran t_fall when v(q)=$&half fall=1 td=$&t_first
let period = (t_last - t_first)/3
let freq = 1e-6/period
let duty = 100*(t_fall - t_first)/period
echo "freq_mhz = $&freq"
echo "duty_pct = $&duty"
.endc
.end
