* noise_pnp_two_cards.spice  PNP cell whose model card is defined twice
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c unit_model
.model unit_model pnp level = 1
+ af = 1.25 kf = 3.5e-11
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
.model unit_model pnp level = 1
+ af = 2.0 kf = 1e-9
