timing resistor and capacitor at the corner, returned to mid-rail as in the macro
.include ../cells/timing_r.spice
.include ../cells/timing_c.spice

vsupply vdd 0 {vdd}
vhalf vmid 0 {vdd/2}

* r carries the schmitt current, one copy in each direction
iup vmid vr_up 10u
xr_up vr_up vmid 0 timing_r
idown vr_down vmid 10u
xr_down vr_down vmid 0 timing_r

* c alone, driven through a meter
vdrive drive vmid dc 0 ac 1
vmeter_c drive vc 0
xc vc vmid timing_c

.control
op
let r_up = (v(vr_up) - v(vmid)) / 10e-6
let r_down = (v(vmid) - v(vr_down)) / 10e-6
echo "r_up_ohm = $&r_up"
echo "r_down_ohm = $&r_down"

* admittance at 1 MHz, where the plate resistance of 55 mOhm is far below the reactance
ac lin 1 1meg 1meg
let y_real = real(i(vmeter_c))
let y_imag = imag(i(vmeter_c))
let y_frequency = real(frequency)
echo "c_admittance_real = $&y_real"
echo "c_admittance_imag = $&y_imag"
echo "c_frequency = $&y_frequency"
let c_value = 1e12 * y_imag / (2 * pi * y_frequency)
echo "c_pf = $&c_value"
.endc

.end
