# Sized design cut short inside the core table's header
spec = "specs/bg_por.toml"
n    = 8
vdd  = 1.8
pnp  = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

[core
r_ratio = 9.86675
