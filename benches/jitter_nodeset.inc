* written by tools/nodeset.py from the node voltages that the jitter bench printed after its first operating point at ss, which ngspice reached by its transient fallback (commit 6e56095); do not edit
.nodeset
+ v(cmp_idv)=0.99260
+ v(cmp_ita)=1.25688
+ v(cmp_om)=1.17477
+ v(cmp_z)=1.02150
+ v(i1)=1.41598
+ v(i2)=1.26520
+ v(ib1)=0.99424
+ v(ib2)=0.99424
+ v(ibias)=0.99925
+ v(q)={vdd-0.00059}
+ v(vr)={vdd-1.16830}
+ v(xbias.base)={vdd-1.03326}
+ v(xbias.bit0)=1.41922
+ v(xbias.bit1)=1.41942
+ v(xbias.bit2)=1.41984
+ v(xbias.bit3)=1.42068
+ v(xbias.bit4)=1.42235
+ v(xbias.bit5)=1.42265
+ v(xbias.hold)=1.41901
+ v(xbias.i2_node)={vdd-1.03333}
+ v(xbias.ib1_node)={vdd-1.03344}
+ v(xbias.ib2_node)={vdd-1.03344}
+ v(xbias.node0)={vdd-1.03334}
+ v(xbias.node1)={vdd-1.03334}
+ v(xbias.node2)={vdd-1.03334}
+ v(xbias.node3)={vdd-1.03334}
+ v(xbias.node4)={vdd-1.03334}
+ v(xbias.node5)={vdd-1.03334}
+ v(xbias.pc)=0.67457
+ v(xbias.pg)={vdd-1.03355}
+ v(xcompare.cascode_gate)=1.14835
+ v(xcompare.copy_bottom)=1.12265
+ v(xcompare.copy_gate)={vdd-0.70775}
+ v(xcompare.copy_stack)=1.13297
+ v(xcompare.gain_out)={vdd-1.17125}
+ v(xcompare.gain_tail)=0.57890
+ v(xcompare.limit_gate)={vdd-1.13103}
+ v(xcompare.load)={vdd-1.17125}
+ v(xcompare.load_top)={vdd-0.07280}
+ v(xcompare.out_top)={vdd-0.07280}
+ v(xcompare.pair_tail)=0.57275
+ v(xcompare.pre_a)={vdd-1.48303}
+ v(xcompare.pre_b)={vdd-1.48303}
+ v(xcompare.sink_drain)=0.57050
+ v(xcompare.sink_gate)=1.08150
+ v(xcompare.source_gate)={vdd-1.28785}
+ v(xcompare.source_out)={vdd-0.58374}
+ v(xcompare.source_ref)={vdd-0.58293}
+ v(xcompare.source_tail)={vdd-0.58385}
+ v(xcompare.tail_x)=0.61227
+ v(xcompare.tail_y)=0.59472
+ v(xcompare.x_limit)={vdd-0.07799}
+ v(xcompare.z_limit)={vdd-0.07442}
+ v(xcore.buffer_mirror)={vdd-1.01221}
+ v(xcore.buffer_out)=0.62107
+ v(xcore.buffer_tail)=0.61837
+ v(xcore.integrator_z)={vdd-0.44208}
+ v(xcore.inverted)=0.00000
+ v(xcore.rail)={vdd-0.04129}
+ v(xcore.schmitt_z)={vdd-0.44208}
+ v(xcore.xintegrator_cascode_gate)=1.14242
+ v(xcore.xintegrator_copy_bottom)=1.07265
+ v(xcore.xintegrator_copy_gate)={vdd-0.70393}
+ v(xcore.xintegrator_copy_stack)=1.13519
+ v(xcore.xintegrator_gain_out)=0.66603
+ v(xcore.xintegrator_gain_tail)=0.61891
+ v(xcore.xintegrator_limit_gate)={vdd-1.13304}
+ v(xcore.xintegrator_load)={vdd-0.58721}
+ v(xcore.xintegrator_load_top)={vdd-0.00060}
+ v(xcore.xintegrator_out_top)={vdd-0.00061}
+ v(xcore.xintegrator_pair_tail)=1.48192
+ v(xcore.xintegrator_pre_a)=1.27177
+ v(xcore.xintegrator_pre_b)={vdd-1.14556}
+ v(xcore.xintegrator_sink_drain)=0.54444
+ v(xcore.xintegrator_sink_gate)=1.19257
+ v(xcore.xintegrator_source_gate)={vdd-1.43860}
+ v(xcore.xintegrator_source_out)={vdd-0.53115}
+ v(xcore.xintegrator_source_ref)={vdd-0.53043}
+ v(xcore.xintegrator_source_tail)={vdd-0.53102}
+ v(xcore.xintegrator_tail_x)=0.61554
+ v(xcore.xintegrator_tail_y)=0.86683
+ v(xcore.xintegrator_x_limit)={vdd-0.80452}
+ v(xcore.xintegrator_z_limit)={vdd-0.34505}
+ v(xcore.xschmitt_cascode_gate)=1.14242
+ v(xcore.xschmitt_copy_bottom)=1.12478
+ v(xcore.xschmitt_copy_gate)={vdd-0.70393}
+ v(xcore.xschmitt_copy_stack)=1.13519
+ v(xcore.xschmitt_gain_out)=0.66603
+ v(xcore.xschmitt_gain_tail)=0.61891
+ v(xcore.xschmitt_limit_gate)={vdd-1.13304}
+ v(xcore.xschmitt_load)={vdd-0.58720}
+ v(xcore.xschmitt_load_top)={vdd-0.00060}
+ v(xcore.xschmitt_out_top)={vdd-0.00061}
+ v(xcore.xschmitt_pair_tail)={vdd-1.48750}
+ v(xcore.xschmitt_pre_a)=1.27176
+ v(xcore.xschmitt_pre_b)={vdd-1.14553}
+ v(xcore.xschmitt_sink_drain)=0.57242
+ v(xcore.xschmitt_sink_gate)=1.08362
+ v(xcore.xschmitt_source_gate)={vdd-1.29064}
+ v(xcore.xschmitt_source_out)={vdd-0.58583}
+ v(xcore.xschmitt_source_ref)={vdd-0.58609}
+ v(xcore.xschmitt_source_tail)={vdd-0.58702}
+ v(xcore.xschmitt_tail_x)=0.61554
+ v(xcore.xschmitt_tail_y)=0.86683
+ v(xcore.xschmitt_x_limit)={vdd-0.80452}
+ v(xcore.xschmitt_z_limit)={vdd-0.34505}
