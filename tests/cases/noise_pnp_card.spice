* noise_pnp_card.spice  Small PNP cell for the kit reader
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param dkis = 1.0
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c unit_model
.model unit_model pnp level = 1
* noise
+ af = 1.25 kf = 3.5e-11
+ bf = 16 is = '7e-18*dkis'
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
.model other_model pnp level = 1
+ af = 2.0 kf = 1e-9
