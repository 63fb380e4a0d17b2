dvccta comparator bench
.include cells.spice
.subckt dvccta y1 y2 x xs z op om ib vdd vss
.ends
xdut 1 2 3 4 5 6 7 8 9 0 dvccta
.end
