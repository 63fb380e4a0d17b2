.subckt fm_input ifm select dump i1 vdd vss

* nmos input, four units in and one out, so a = 1/4
* the copy's drain sits 0.5 to 1 V above the diode, and l=6u keeps the ratio within 2 % from 1 to 10 uA
* the pin also carries the source's 1 pF, so the diode's swing, not its gate area, sets the charge a step loses
xinput ifm ifm vss vss sg13_hv_nmos w=16u l=6u ng=4 $ four 4u/6u units
xcopy copy ifm vss vss sg13_hv_nmos w=4u l=6u $ one unit

* pmos 1:1, two units a side, with a stacked diode reference as in bias_dac, so no standing current is needed
xreference pg pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 $ two 4u/2u units
xreference_cascode copy copy pg vdd sg13_hv_pmos w=8u l=1u ng=2 $ two 4u/1u units
xsource node pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 $ two units, interleaved with the reference
xcascode out copy node vdd sg13_hv_pmos w=8u l=1u ng=2 $ two units

* steering onto i1 or into the hold diode
xselect out select i1 vss sg13_hv_nmos w=2u l=0.5u $ same switch as a trim bit
xdump out dump hold vss sg13_hv_nmos w=2u l=0.5u
xdummy i1 dump i1 vss sg13_hv_nmos w=1.5u l=0.5u $ cancels the select's channel charge, as in bias_dac

* the hold diode sits near the potential of i1 at full scale, so an fm edge barely moves the output node
xhold hold hold vss vss sg13_hv_nmos w=1u l=12u $ 2.5 uA lands within about 20 mV of i1 at code 32
.ends fm_input
