* noise_pnp_no_kf.spice  PNP card without kf
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c unit_model
.model unit_model pnp level = 1
+ af = 1.25
+ bf = 16
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
