# ==============================================================================
# pnp_unit.tcl  One kit PNP unit with its emitter pad labelled
# ==============================================================================

source [file join [file dirname [info script]] .. .. layout draw.tcl]

set unit_half  3.35
set spoke_half 0.60
set pad_half   1.525

cellname rename (UNNAMED) pnp_unit
load pnp_unit

box -${unit_half}um -${unit_half}um -${unit_half}um -${unit_half}um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q1 nx 1 ny 1

# The label covers the part of the pad where the array's spoke strap lands.
label_port e1 metal1 -$spoke_half 1.00 $spoke_half $pad_half 1

select top cell
cd $::env(PNP_UNIT_DIR)
save pnp_unit
gds write pnp_unit
quit -noprompt
