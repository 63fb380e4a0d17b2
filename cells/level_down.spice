.subckt level_down a clk vddl vdd vss

* sharpen the core edge on vdd
xmp_sharpen qb a vdd vdd sg13_hv_pmos w=2u l=0.4u $ about twice the nmos to switch near vdd/2
xmn_sharpen qb a vss vss sg13_hv_nmos w=1u l=0.45u $ small, keeps the load on the core buffer low

* drop to the logic supply
xmp_drop qd qb vddl vddl sg13_hv_pmos w=4u l=0.4u $ wide, has only vddl of gate drive
xmn_drop qd qb vss vss sg13_hv_nmos w=0.5u l=0.45u $ small, its gate swings to vdd

* clock buffer
xmp_buffer clkb qd vddl vddl sg13_lv_pmos w=1.5u l=0.13u $ tapers up to the output stage
xmn_buffer clkb qd vss vss sg13_lv_nmos w=0.75u l=0.13u $ half the pmos
xmp_clk clk clkb vddl vddl sg13_lv_pmos w=6u l=0.13u $ 50 ff plus a buf_1 in well under 2 ns
xmn_clk clk clkb vss vss sg13_lv_nmos w=3u l=0.13u $ half the pmos

.ends
