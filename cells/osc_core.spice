.include dvccta.spice

.subckt osc_core vc vr q i1 i2 ib1 ib2 vmid integrator_x integrator_xs schmitt_x schmitt_xs vdd vss

* integrator, sources into c while vr is above vmid
xintegrator vr vmid integrator_x integrator_xs integrator_z vc i1 ib1 vmid vdd vss dvccta

* schmitt trigger, vr follows the sign of vr - vc
xschmitt vr vc schmitt_x schmitt_xs schmitt_z vr i2 ib2 vmid vdd vss dvccta

* state buffer
* 5 uA tail from the schmitt's dvcc bias
xbuffer_tail buffer_tail ib2 vss vss sg13_hv_nmos w=2u l=2u
* z swings +-0.8 V, so a small pair switches fully
xbuffer_z buffer_out schmitt_z buffer_tail vss sg13_hv_nmos w=2u l=0.5u
* same as the z side
xbuffer_ref buffer_mirror vmid buffer_tail vss sg13_hv_nmos w=2u l=0.5u
* mirror load
xbuffer_load buffer_mirror buffer_mirror vdd vdd sg13_hv_pmos w=2u l=1u
* same as the load diode
xbuffer_load_out buffer_out buffer_mirror vdd vdd sg13_hv_pmos w=2u l=1u

* rail-to-rail stage
* strong pull-up against the sink
xrail_up rail buffer_out vdd vdd sg13_hv_pmos w=2u l=0.5u
* 10 uA sink, mirror of the schmitt's dvcc bias
xrail_down rail ib2 vss vss sg13_hv_nmos w=4u l=2u

* output inverters
* small first inverter on the slow rail node
xinverter_n inverted rail vss vss sg13_hv_nmos w=1u l=0.45u
* twice the nmos for mobility
xinverter_p inverted rail vdd vdd sg13_hv_pmos w=2u l=0.45u
* drives the level shifter gates
xdriver_n q inverted vss vss sg13_hv_nmos w=2u l=0.45u
* twice the nmos
xdriver_p q inverted vdd vdd sg13_hv_pmos w=4u l=0.45u


.ends osc_core
