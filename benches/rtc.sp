timing resistor alone over temperature
.include ../cells/timing_r.spice

* returned to mid-rail and fed with i2, as in the macro
vmid m 0 {vdd/2}
itest 0 a 10u
xr a m 0 timing_r

.control
op
let r_kohm = (v(a) - v(m))/10e-6/1e3
echo "r_kohm = $&r_kohm"
.endc
.end
