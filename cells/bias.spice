* bias.spice  Bias string of the bandgap from VREF to IBIAS
* Written by tapsor.netlist from the design's [bias] section (30 units in 1 rows of 30); do not edit.

* The units are listed in the order the layout walks them, row by row, and
* each row has a dummy at both ends with every terminal on vss.
.subckt bias vref ibias vss
XRB_1 vref rb_1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_4 rb_3 rb_4 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_5 rb_4 rb_5 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_6 rb_5 rb_6 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_7 rb_6 rb_7 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_8 rb_7 rb_8 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_9 rb_8 rb_9 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_10 rb_9 rb_10 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_11 rb_10 rb_11 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_12 rb_11 rb_12 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_13 rb_12 rb_13 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_14 rb_13 rb_14 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_15 rb_14 rb_15 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_16 rb_15 rb_16 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_17 rb_16 rb_17 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_18 rb_17 rb_18 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_19 rb_18 rb_19 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_20 rb_19 rb_20 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_21 rb_20 rb_21 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_22 rb_21 rb_22 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_23 rb_22 rb_23 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_24 rb_23 rb_24 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_25 rb_24 rb_25 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_26 rb_25 rb_26 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_27 rb_26 rb_27 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_28 rb_27 rb_28 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_29 rb_28 rb_29 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_30 rb_29 ibias vss sky130_fd_pr__res_high_po_0p35 l=20
* dummies
XD_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=20
XD_2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=20
.ends bias
