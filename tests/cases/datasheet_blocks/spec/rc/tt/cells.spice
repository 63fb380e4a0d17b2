* The cells of bench rc
* timing_r, extracted by the project
.subckt timing_r a b vss
.ends
* timing_c, extracted by the project
.subckt timing_c a b
.ends
