* noise_pnp_af_expression.spice  PNP card with af as an expression
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c unit_model
.model unit_model pnp level = 1
+ af = '1.25*dkaf' kf = 3.5e-11
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
