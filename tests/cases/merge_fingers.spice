* four alternating fingers of one nmos, two pmos fingers, shorted dummies and wiring, as Magic writes them
.subckt fingers drain gate bias source vdd vss
X0 drain gate source vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=7u l=12u pre_layout=0
X1 source gate drain vss sg13_hv_nmos ad=0.5p pd=9u as=0.9p ps=4.38u w=7u l=12u pre_layout=0
X2 drain gate source vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=7u l=12u pre_layout=0
X3 source gate drain vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=7u l=12u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=2.21p pd=13.68u as=0 ps=0 w=7u l=12u pre_layout=0
X5 drain bias vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X6 drain bias vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X7 vdd vdd vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
Cw0 drain source 1.5e-15
Cw1 gate vss 2.25e-16
.ends fingers
