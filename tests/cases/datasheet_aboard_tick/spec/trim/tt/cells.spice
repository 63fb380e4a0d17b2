* The cells of bench trim
* aboard_tick, extracted by the project
* aboard_tick
.subckt aboard_tick vdd vss vddl ibias vmid ifm trim5 trim4 trim3 trim2 trim1 trim0 fm clk
.ends
* osc_core, extracted by the project
.subckt osc_core vc vr q i1 i2 ib1 ib2 vmid integrator_x integrator_xs schmitt_x schmitt_xs vdd vss
.ends
* bias_dac, extracted by the project
.subckt bias_dac ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd vss
.ends
* fm_input, extracted by the project
.subckt fm_input ifm select dump i1 vdd vss
.ends
* timing_r, extracted by the project
.subckt timing_r a b vss
.ends
* timing_c, extracted by the project
.subckt timing_c a b
.ends
* level_up, extracted by the project
.subckt level_up a y yb vddl vdd vss
.ends
* level_down, extracted by the project
.subckt level_down a clk vddl vdd vss
.ends
* sg13g2_buf_1, extracted by Magic
.subckt sg13g2_buf_1 X A VDD VSS
.ends
