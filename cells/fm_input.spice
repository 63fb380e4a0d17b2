.subckt fm_input ifm select dump i1 vdd vss

* ifm sinks into four nmos units, and one more unit takes a quarter of it
* units are 2u/2u, short so that the gate lines follow a step of ifm within a period
xinput ifm ifm vss vss sg13_hv_nmos w=8u l=2u ng=4 $ four units
xcopy copy ifm vss vss sg13_hv_nmos w=2u l=2u $ one unit, a = 1/4

* pmos mirror with a stacked diode reference, as in bias_dac, so no standing current is needed
xreference pg pg vdd vdd sg13_hv_pmos w=2u l=2u
xreference_cascode copy copy pg vdd sg13_hv_pmos w=2u l=1u
xsource node pg vdd vdd sg13_hv_pmos w=2u l=2u $ same unit as the reference
xcascode out copy node vdd sg13_hv_pmos w=2u l=1u

* steering onto i1 or away from it
xselect out select i1 vss sg13_hv_nmos w=2u l=0.5u $ same switch as a trim bit
xdump out dump vss vss sg13_hv_nmos w=2u l=0.5u

.ends fm_input
