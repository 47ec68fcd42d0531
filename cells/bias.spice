* bias.spice  Bias string of the bandgap from VREF to IBIAS
* Written by tapsor.netlist from the design's [bias] section (60 units in 2 rows of 30); do not edit.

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
XRB_30 rb_29 rb_30 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_31 rb_30 rb_31 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_32 rb_31 rb_32 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_33 rb_32 rb_33 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_34 rb_33 rb_34 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_35 rb_34 rb_35 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_36 rb_35 rb_36 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_37 rb_36 rb_37 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_38 rb_37 rb_38 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_39 rb_38 rb_39 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_40 rb_39 rb_40 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_41 rb_40 rb_41 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_42 rb_41 rb_42 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_43 rb_42 rb_43 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_44 rb_43 rb_44 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_45 rb_44 rb_45 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_46 rb_45 rb_46 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_47 rb_46 rb_47 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_48 rb_47 rb_48 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_49 rb_48 rb_49 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_50 rb_49 rb_50 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_51 rb_50 rb_51 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_52 rb_51 rb_52 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_53 rb_52 rb_53 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_54 rb_53 rb_54 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_55 rb_54 rb_55 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_56 rb_55 rb_56 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_57 rb_56 rb_57 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_58 rb_57 rb_58 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_59 rb_58 rb_59 vss sky130_fd_pr__res_high_po_0p35 l=20
XRB_60 rb_59 ibias vss sky130_fd_pr__res_high_po_0p35 l=20
* dummies
XD_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=20
XD_2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=20
XD_3 vss vss vss sky130_fd_pr__res_high_po_0p35 l=20
XD_4 vss vss vss sky130_fd_pr__res_high_po_0p35 l=20
.ends bias
