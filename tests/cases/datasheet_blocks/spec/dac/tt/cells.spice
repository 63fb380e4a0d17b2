* The cells of bench dac
* bias_dac, extracted by the project
.subckt bias_dac ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd vss
.ends
