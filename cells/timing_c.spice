.subckt timing_c a b
* four units, because one 10 pF cap_cmim would break MIM.g (5625 um2 at most)
* drawn as a 2 by 2 array with the top plates (topmetal1) on a and one metal5 bottom plate on b, so the plate's
* substrate capacitance lands on vmid
xc1 a b cap_cmim w=40.8u l=40.8u $ 2.5 pF each, 1665 um2
xc2 a b cap_cmim w=40.8u l=40.8u $ same unit
xc3 a b cap_cmim w=40.8u l=40.8u $ same unit
xc4 a b cap_cmim w=40.8u l=40.8u $ same unit
.ends timing_c
