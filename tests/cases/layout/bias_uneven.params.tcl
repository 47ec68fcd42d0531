# ==============================================================================
# bias_uneven.params.tcl  Bias string of 61 units in 2 rows
# ==============================================================================

set device   sky130_fd_pr__res_high_po_0p35
set length   20
set units    61
set rows     2
set pitch    0.83
set channel  2
