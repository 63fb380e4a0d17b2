fm_input alone, share of the fm current that reaches i1 with fm high, loaded by the core's ta diode
.include ../cells/fm_input.spice

vsupply vdd 0 {vdd}

* fm source metered at the pin
ifm_source vdd ifm_node 10u
rfm_shunt vdd ifm_node 10meg
cfm_shunt vdd ifm_node 1p
vmeter_ifm ifm_node ifm 0

* mode high at vdd levels, as its level_up delivers it
vselect select_drive 0 {vdd}
vdump dump_drive 0 0
rselect select_drive select 1k
rdump dump_drive dump 1k
xfm ifm select dump i1 vdd 0 fm_input

* the dac's i1 at code 32 into the ta diode, with the mirror's output metered on the way
idac vdd load 16u
rdac_shunt vdd load 10meg
vmeter_i1 i1 load 0
xload load load 0 0 sg13_hv_nmos w=16u l=30u

.control
op
let ratio_high = i(vmeter_i1) / i(vmeter_ifm)
echo "ratio_10ua = $&ratio_high"
alter ifm_source dc = 1u
op
let ratio_low = i(vmeter_i1) / i(vmeter_ifm)
echo "ratio_1ua = $&ratio_low"
.endc

.end
