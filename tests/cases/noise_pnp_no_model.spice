* noise_pnp_no_model.spice  PNP cell whose model card is missing
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c unit_model
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
.model wrong_model pnp level = 1
+ af = 1.25 kf = 3.5e-11
