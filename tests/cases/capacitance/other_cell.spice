* other_cell.spice  A netlist of some other cell
.subckt res_array r1a r1b r2a r2b r3 vss
C0 r1a vss 3.2f
.ends
