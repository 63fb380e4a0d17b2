drift deck reading test
.include drift_part.spice
.include drift_cell.spice
.param trim=32
xpart a 0 part
.end
