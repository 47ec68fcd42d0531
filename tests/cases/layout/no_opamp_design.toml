# ==============================================================================
# no_opamp_design.toml  Sized design without its [opamp] section
# ==============================================================================

spec = "specs/bg_por.toml"
n    = 8
vdd  = 1.8
pnp  = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

[core]
a         = 14
b         = 138
tap_units = 24

[resistor]
device    = "sky130_fd_pr__res_high_po_2p85"
width_um  = 2.85
length_um = 15.81
