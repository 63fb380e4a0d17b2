.subckt level_up a y yb vddl vdd vss

* input complement in the logic domain
xmp_invert ab a vddl vddl sg13_lv_pmos w=1u l=0.13u $ about twice the nmos for a mid-rail threshold
xmn_invert ab a vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum-like, drives one hv gate

* cross-coupled latch
xmn_set nb a vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ wide, has only 1.08 v of gate drive at ss and -40 c
xmn_reset n ab vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ matches xmn_set
xmp_set n nb vdd vdd sg13_hv_pmos w=0.3u l=2u $ long and narrow so the nmos always wins the fight
xmp_reset nb n vdd vdd sg13_hv_pmos w=0.3u l=2u $ matches xmp_set

* output drivers
xmp_y y nb vdd vdd sg13_hv_pmos w=2u l=0.4u $ drives about 10 ff of trim switch gates
xmn_y y nb vss vss sg13_hv_nmos w=1u l=0.45u $ half the pmos for a mid-rail threshold
xmp_yb yb n vdd vdd sg13_hv_pmos w=2u l=0.4u $ matches xmp_y
xmn_yb yb n vss vss sg13_hv_nmos w=1u l=0.45u $ matches xmn_y

.ends
