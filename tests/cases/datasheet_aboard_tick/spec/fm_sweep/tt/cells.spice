* The cells of bench fm_sweep
* osc_core, extracted by Magic
.subckt osc_core vc vr q i1 i2 ib1 ib2 vmid integrator_x integrator_xs schmitt_x schmitt_xs vdd vss
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
* level_up
.subckt level_up a y yb vddl vdd vss
.ends
* bias_dac
.subckt bias_dac ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd vss
.ends
* level_down
.subckt level_down a clk vddl vdd vss
.ends
