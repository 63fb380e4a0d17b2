* The cells of bench core
* osc_core, extracted by Magic
.subckt osc_core vc vr q i1 i2 ib1 ib2 vmid integrator_x integrator_xs schmitt_x schmitt_xs vdd vss
.ends
