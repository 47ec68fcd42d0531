# ==============================================================================
# startup_no_kick.params.tcl  Start-up sizes without the kick's length
# ==============================================================================

set pullup_device    sky130_fd_pr__res_xhigh_po_0p35
set pullup_units     8
set pullup_l_um      80
set detector_w_um    1
set detector_l_um    8
set detector_series  8
set inverter_w_um    0.42
set inverter_l_um    1
set start_w_um       1
set start_l_um       20
set kick_w_um        1
