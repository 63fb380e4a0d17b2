* The cells of bench levels
* level_up
.subckt level_up a y yb vddl vdd vss
.ends
* level_down
.subckt level_down a clk vddl vdd vss
.ends
