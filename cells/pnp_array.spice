* pnp_array.spice  Common-centroid substrate PNP array
* Written by tapsor.netlist from the array size (8 active Q2 units); do not edit.

* Q1 is the centre unit of a 5 x 5 grid, the Q2 units are its active neighbours,
* and every other unit is a dummy with all terminals on vss.
.subckt pnp_array e1 e2 vss
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XD16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
