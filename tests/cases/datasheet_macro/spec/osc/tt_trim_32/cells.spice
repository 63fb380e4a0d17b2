* The cells of bench osc
* aboard_tick, extracted by the project
* aboard_tick
.subckt aboard_tick vdd vss vddl ibias vmid ifm trim5 trim4 trim3 trim2 trim1 trim0 fm clk
.ends
* sg13g2_buf_1, extracted by Magic
.subckt sg13g2_buf_1 X A VDD VSS
.ends
