.subckt dvccta y1 y2 x xs z om ita idv vmid vdd vss

* dvcc bias from idv
* diode size fixed, the dac testbench loads its outputs with this device
xbias_diode idv idv vss vss sg13_hv_nmos w=4u l=2u
* 30 uA, l matches the diode
xtail_y tail_y idv vss vss sg13_hv_nmos w=12u l=2u ng=3
* 10 uA
xtail_x tail_x idv vss vss sg13_hv_nmos w=4u l=2u
* 30 uA, 15 uA a side at balance as in the z stage
xtail_gain gain_tail idv vss vss sg13_hv_nmos w=12u l=2u ng=3
* 2.5 uA, a sixth of the z sink
* x runs into vmid, where its current closes a loop through every input on vmid, so it is kept small
xsink_x x idv vss vss sg13_hv_nmos w=1u l=2u
* 15 uA, half the z limiter current
xsink_z z idv vss vss sg13_hv_nmos w=6u l=2u
* 5 uA into the limiter reference
xlimit_leg limit_gate idv vss vss sg13_hv_nmos w=2u l=2u
* limiter reference diode
xlimit_diode limit_gate limit_gate vdd vdd sg13_hv_pmos w=2u l=1u
* 5 uA into the cascode bias diode
xcascode_leg cascode_gate idv vss vss sg13_hv_nmos w=2u l=2u
* small w/l gives the pmos sources about 0.6 V at tt, above their 0.46 V vdsat
xcascode_diode cascode_gate cascode_gate vdd vdd sg13_hv_pmos w=1u l=4u

* input pairs
* near weak inversion for headroom at vmid - 0.4 V
xinput_y1 pre_a y1 tail_y vss sg13_hv_nmos w=12u l=0.45u
* same as y1
xinput_y2 pre_b y2 tail_y vss sg13_hv_nmos w=12u l=0.45u
* x pair at a third of the y pair's current, density kept
xinput_xs pre_b xs tail_x vss sg13_hv_nmos w=4u l=0.45u
* same as xs
xinput_mid pre_a vmid tail_x vss sg13_hv_nmos w=4u l=0.45u
* gain of about 3, low enough to keep the y pair saturated at vmid + 0.4 V
xpre_load_a pre_a pre_a vdd vdd sg13_hv_pmos w=2u l=1u
* same as load a
xpre_load_b pre_b pre_b vdd vdd sg13_hv_pmos w=2u l=1u

* gain stage
* small, to keep the miller load on the input stage low
xgain_a load pre_a gain_tail vss sg13_hv_nmos w=3u l=0.45u
* same as gain a
xgain_b gain_out pre_b gain_tail vss sg13_hv_nmos w=3u l=0.45u
* mirror load, 15 uA at balance
xload_diode load load load_top vdd sg13_hv_pmos w=3u l=0.45u
* same as the load diode
xload_out gain_out load out_top vdd sg13_hv_pmos w=3u l=0.45u
* limiter replicas, so the drivers balance at the sinks' current when the gain stage does
xload_diode_limit load_top limit_gate vdd vdd sg13_hv_pmos w=12u l=1u ng=3
* same as the diode side
xload_out_limit out_top limit_gate vdd vdd sg13_hv_pmos w=12u l=1u ng=3

* gain output floor
* stops the gain output about one threshold below the limiter gate, so it needs no long recovery
xgain_clamp vdd limit_gate gain_out vss sg13_hv_nmos w=1u l=0.5u

* x and z stages
* 5 uA limit, same as the reference
xlimit_x x_limit limit_gate vdd vdd sg13_hv_pmos w=2u l=1u
* a sixth of the z driver, so x balances at the same gain output
xdrive_x x gain_out x_limit vdd sg13_hv_pmos w=0.5u l=0.45u
* 30 uA limit, six times the reference
xlimit_z z_limit limit_gate vdd vdd sg13_hv_pmos w=12u l=1u ng=3
* copy of the load device
xdrive_z z gain_out z_limit vdd sg13_hv_pmos w=3u l=0.45u

* z clamps
* followers with their gates on vmid, so the clamp current goes to the rails and vmid carries only gate charge
* well tied to source, so the high clamp sits one pmos gate voltage above vmid with no body effect
xclamp_high vss vmid z z sg13_hv_pmos w=3u l=0.45u
* sources from vdd once z falls one nmos gate voltage below vmid
xclamp_low vdd vmid z vss sg13_hv_nmos w=3u l=0.45u

* ta reference mirror
* 480 um2 at w/l 0.5 for matching, because this pair sets the o- current against the dac
* the pin stays near 1.4 V at ss and 16 uA, inside the dac's output compliance; the dac testbench loads i1 and i2 with the same device
xta_diode ita ita vss vss sg13_hv_nmos w=16u l=30u
* 1:1 copy of the ta diode
xta_copy copy_bottom ita vss vss sg13_hv_nmos w=16u l=30u
* density of the copy cascode
xta_copy_cascode source_gate copy_gate copy_bottom vss sg13_hv_nmos w=4u l=1u

* copy cascode bias
* two stacked diodes hold the copy's drain near 1 V, low enough to keep the copy cascode saturated under the pmos gate at ss
* 5 uA, mirror of the limiter reference
xcopy_leg copy_gate limit_gate vdd vdd sg13_hv_pmos w=2u l=1u
* same density as the copy cascode at 16 uA
xcopy_stack_top copy_gate copy_gate copy_stack vss sg13_hv_nmos w=1.25u l=1u
* about 1.07 V at 5 uA
xcopy_stack_bottom copy_stack copy_stack vss vss sg13_hv_nmos w=2u l=4u

* pmos sources
* 240 um2, narrower than for matching alone, because the thermal noise of source_out into r sets most of the jitter
xsource_ref source_ref source_gate vdd vdd sg13_hv_pmos w=20u l=12u ng=4
* cascode
xsource_ref_cascode source_gate cascode_gate source_ref vdd sg13_hv_pmos w=8u l=1u ng=2
* constant source into om, matched to the tail source
xsource_out source_out source_gate vdd vdd sg13_hv_pmos w=20u l=12u ng=4
* cascode
xsource_out_cascode om cascode_gate source_out vdd sg13_hv_pmos w=8u l=1u ng=2
* feeds the sink reference, matched to the out source
xsource_tail source_tail source_gate vdd vdd sg13_hv_pmos w=20u l=12u ng=4
* cascode
xsource_tail_cascode sink_gate cascode_gate source_tail vdd sg13_hv_pmos w=8u l=1u ng=2

* sink reference and tail
* half a pair device, so the diode sees the tail's drain voltage
xsink_replica sink_gate vmid sink_drain vss sg13_hv_nmos w=3u l=0.45u
* 572 um2 for matching, at about 0.4 V vdsat, the most the tail's 0.55 V drain allows at ss
xsink_diode sink_drain sink_gate vss vss sg13_hv_nmos w=26u l=22u ng=4
* twice the sink diode
xsink_tail pair_tail sink_gate vss vss sg13_hv_nmos w=52u l=22u ng=8

* ta pair
* the tail is only steered, so the pair needs no matching
xpair_z vdd z pair_tail vss sg13_hv_nmos w=6u l=0.45u ng=2
* same as the z side
xpair_ref om vmid pair_tail vss sg13_hv_nmos w=6u l=0.45u ng=2


.ends dvccta
