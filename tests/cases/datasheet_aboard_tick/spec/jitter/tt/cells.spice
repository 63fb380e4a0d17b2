* The cells of bench jitter
* osc_core, extracted by the project
.subckt osc_core vc vr q i1 i2 ib1 ib2 vmid integrator_x integrator_xs schmitt_x schmitt_xs vdd vss
.ends
* level_up, extracted by the project
.subckt level_up a y yb vddl vdd vss
.ends
* bias_dac, extracted by the project
.subckt bias_dac ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd vss
.ends
* level_down, extracted by the project
.subckt level_down a clk vddl vdd vss
.ends
* sg13g2_buf_1, extracted by Magic
.subckt sg13g2_buf_1 X A VDD VSS
.ends
