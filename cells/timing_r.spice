.subckt timing_r a b vss
* rppd body with an rhigh share near 10.9 % at typical, so that R falls with temperature and offsets the loop's own
* fall of frequency when hot (design notes, Drift over temperature, re-centred)
* each segment is a straight pcell with its own l, all in one orientation
* the rppd dummy at each side has both ends on vss, and lvs drops it as a shorted device
xr1 a n1 vss rppd w=1u l=24.96u $ 1 um width keeps the contact share small
xr2 n1 n2 vss rppd w=1u l=24.96u $ equal segments side by side, joined at alternate ends
xr3 n2 n3 vss rppd w=1u l=24.96u $ equal segments side by side, joined at alternate ends
xr4 n3 n4 vss rppd w=1u l=24.96u $ equal segments side by side, joined at alternate ends
xr5 n4 b vss rhigh w=2u l=4.35u $ 2 um width, so the head resistance stays a small part
.ends timing_r
