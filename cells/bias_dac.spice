.subckt bias_dac ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd vss

* every pmos source is made of 1.2u/12u unit fingers with a 1.2u/2.4u cascode finger each
* a unit carries about 0.12 uA at 0.35 V overdrive, with 14.4 um2 of gate for about 0.8 % sigma
* the trim bits take two 1.2u/23.75u fingers a unit instead, for about 0.4 % sigma
* fingered devices stand for repeated unit cells of the layout, one mismatch draw per device
* drawn in layout/bias_dac.py, so this block carries no wire loads of its own
* each group's source to cascode node must stay one net in the layout, and all its fingers one size,
* so that the folded extraction keeps one device a group

* input mirror
xinput ibias ibias vss vss sg13_hv_nmos w=8u l=4u ng=4 $ 0.92 V at 10 uA and tt, long for accuracy
* no nmos cascode, because the sink drain sits near 0.7 V at ss and 3.0 V
xsink pc ibias vss vss sg13_hv_nmos w=8u l=4u ng=4 $ 1:1 with the input

* reference, stacked diodes of 83 units
* their drops give the cascode gate, so every source sees the drain voltage of the reference
xreference pg pg vdd vdd sg13_hv_pmos w=99.6u l=12u ng=83 $ 83 unit sources, 10 uA
xreference_cascode pc pc pg vdd sg13_hv_pmos w=99.6u l=2.4u ng=83 $ 83 unit cascodes

* i1 base of 105 units, so one unit is 0.95 % of i1 at code 0
xbase base pg vdd vdd sg13_hv_pmos w=126u l=12u ng=105 $ 105 unit sources
xbase_cascode i1 pc base vdd sg13_hv_pmos w=126u l=2.4u ng=105 $ 105 unit cascodes

* trim bits, steered into i1 or dumped
* the step into code 2^k sets bit k against every lower bit, with the mismatch of 2^(k+1) - 1 units,
* so the bit units have four times the gate area of a base unit
* l is 23.75u because two fingers at 24u carry 1.1 % less than one base unit
* the switches are nmos because a pmos select with its body at vdd holds the bit node near 1.5 V
xsource5 node5 pg vdd vdd sg13_hv_pmos w=76.8u l=23.75u ng=64 $ 32 units, two fingers each
xcascode5 bit5 pc node5 vdd sg13_hv_pmos w=38.4u l=2.4u ng=32 $ one finger a unit, as in the reference
xselect5 bit5 t5 i1 vss sg13_hv_nmos w=2u l=0.5u $ 2 V of gate drive, drops a few mV
xdump5 bit5 t5b hold vss sg13_hv_nmos w=2u l=0.5u $ keeps an idle bit biased

xsource4 node4 pg vdd vdd sg13_hv_pmos w=38.4u l=23.75u ng=32 $ 16 units, two fingers each
xcascode4 bit4 pc node4 vdd sg13_hv_pmos w=19.2u l=2.4u ng=16 $ one finger a unit, as in the reference
xselect4 bit4 t4 i1 vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5
xdump4 bit4 t4b hold vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5

xsource3 node3 pg vdd vdd sg13_hv_pmos w=19.2u l=23.75u ng=16 $ 8 units, two fingers each
xcascode3 bit3 pc node3 vdd sg13_hv_pmos w=9.6u l=2.4u ng=8 $ one finger a unit, as in the reference
xselect3 bit3 t3 i1 vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5
xdump3 bit3 t3b hold vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5

xsource2 node2 pg vdd vdd sg13_hv_pmos w=9.6u l=23.75u ng=8 $ 4 units, two fingers each
xcascode2 bit2 pc node2 vdd sg13_hv_pmos w=4.8u l=2.4u ng=4 $ one finger a unit, as in the reference
xselect2 bit2 t2 i1 vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5
xdump2 bit2 t2b hold vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5

xsource1 node1 pg vdd vdd sg13_hv_pmos w=4.8u l=23.75u ng=4 $ 2 units, two fingers each
xcascode1 bit1 pc node1 vdd sg13_hv_pmos w=2.4u l=2.4u ng=2 $ one finger a unit, as in the reference
xselect1 bit1 t1 i1 vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5
xdump1 bit1 t1b hold vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5

xsource0 node0 pg vdd vdd sg13_hv_pmos w=2.4u l=23.75u ng=2 $ 1 unit, two fingers
xcascode0 bit0 pc node0 vdd sg13_hv_pmos w=1.2u l=2.4u $ one finger a unit, as in the reference
xselect0 bit0 t0 i1 vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5
xdump0 bit0 t0b hold vss sg13_hv_nmos w=2u l=0.5u $ same as bit 5

* select charge cancellation
* each dummy gives back to i1 the channel charge that its select takes from i1 when it turns on, and the reverse
* w=1.5u cancels best on the code_step bench at tt, where 1u left the period after a change 0.5 ns short
* and 2u 0.6 ns long
xdummy0 i1 t0b i1 vss sg13_hv_nmos w=1.5u l=0.5u
xdummy1 i1 t1b i1 vss sg13_hv_nmos w=1.5u l=0.5u
xdummy2 i1 t2b i1 vss sg13_hv_nmos w=1.5u l=0.5u
xdummy3 i1 t3b i1 vss sg13_hv_nmos w=1.5u l=0.5u
xdummy4 i1 t4b i1 vss sg13_hv_nmos w=1.5u l=0.5u
xdummy5 i1 t5b i1 vss sg13_hv_nmos w=1.5u l=0.5u

* dumped bits run into a diode near the potential of i1, so a bit node keeps its voltage when it is steered
* and the overlap of the select and dump switches at a code change no longer pulls i1 to vss
xhold hold hold vss vss sg13_hv_nmos w=1u l=7.5u $ 31 units at code 32 sit a few mV above i1

* i2 and the dvcc bias currents, 83 units each like the reference
xi2 i2_node pg vdd vdd sg13_hv_pmos w=99.6u l=12u ng=83 $ 10 uA
xi2_cascode i2 pc i2_node vdd sg13_hv_pmos w=99.6u l=2.4u ng=83 $ 83 unit cascodes
xib1 ib1_node pg vdd vdd sg13_hv_pmos w=99.6u l=12u ng=83 $ 10 uA
xib1_cascode ib1 pc ib1_node vdd sg13_hv_pmos w=99.6u l=2.4u ng=83 $ 83 unit cascodes
xib2 ib2_node pg vdd vdd sg13_hv_pmos w=99.6u l=12u ng=83 $ 10 uA
xib2_cascode ib2 pc ib2_node vdd sg13_hv_pmos w=99.6u l=2.4u ng=83 $ 83 unit cascodes

.ends bias_dac
