lone rhigh segment of the timing resistor
vmid m 0 {vdd/2}
itest 0 a 10u
xr a m 0 rhigh w=2u l=3.2u
.tran 1n 10n
.meas tran v_top find v(a) at=5n
.meas tran r_ohm param='(v_top-vdd/2)/10e-6'
