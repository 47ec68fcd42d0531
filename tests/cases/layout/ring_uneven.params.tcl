# ==============================================================================
# ring_uneven.params.tcl  Ring string of 45 units in 2 rows
# ==============================================================================

set device             sky130_fd_pr__res_high_po_0p35
set rows               2
set pitch              0.83
set channel            2
set stages             5
set resistor_segments  45
set resistor_l_um      22
set mirror_n_w_um      1
set mirror_n_l_um      4
set mirror_p_w_um      2
set mirror_p_l_um      4
set stage_n_w_um       1
set stage_p_w_um       1
set stage_l_um         1
set buffer_w_um        0.42
set buffer_l_um        1
