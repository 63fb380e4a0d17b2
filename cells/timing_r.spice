.subckt timing_r a b vss
* rppd body with an rhigh share near 7.7 %, which cancels rppd's tc1 at the wcs corner and tilts it slightly negative at typical
* each segment is a straight pcell with its own l, all in one orientation
* the rppd dummy at each side has both ends on vss, and lvs drops it as a shorted device
xr1 a n1 vss rppd w=1u l=25.6u $ 1 um width keeps the contact share small
xr2 n1 n2 vss rppd w=1u l=25.6u $ equal segments side by side, joined at alternate ends
xr3 n2 n3 vss rppd w=1u l=25.6u $ equal segments side by side, joined at alternate ends
xr4 n3 n4 vss rppd w=1u l=25.6u $ equal segments side by side, joined at alternate ends
xr5 n4 b vss rhigh w=2u l=3.06u $ 2 um width, so the head resistance stays a small part
.ends timing_r
