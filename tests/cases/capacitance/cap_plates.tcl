# ==============================================================================
# cap_plates.tcl  Two metal plates beside a labelled substrate tap
# ==============================================================================

source [file join [file dirname [info script]] .. .. .. layout draw.tcl]

# Plates are 20 um apart and 30 um from the tap, beyond the 8 um fringe halo
# of the kit's extraction rules, so each one sees only the substrate.
set gate_side 20.0
set cz_side   30.0

cellname rename (UNNAMED) cap_plates
load cap_plates

# Plates
label_port gate metal1 0 0 $gate_side $gate_side 1
label_port cz   metal2 [expr {$gate_side + 20}] 0 [expr {2 * $gate_side + $cz_side}] $cz_side 2

# Substrate tap
rect psubdiff     -33.0 0.0 -30.0 3.0
rect psubdiffcont -32.83 0.17 -30.17 2.83
rect locali       -33.0 0.0 -30.0 3.0
rect mcon         -32.83 0.17 -30.17 2.83
label_port vss metal1 -33.0 0.0 -30.0 3.0 3

select top cell
cd $::env(CAP_PLATES_DIR)
save cap_plates
gds write cap_plates
quit -noprompt
