* The cells of bench fm_mirror
* fm_input, extracted by the project
.subckt fm_input ifm select dump i1 vdd vss
.ends
