* The cells of bench levels
* level_up, extracted by the project
.subckt level_up a y yb vddl vdd vss
.ends
* level_down, extracted by the project
.subckt level_down a clk vddl vdd vss
.ends
