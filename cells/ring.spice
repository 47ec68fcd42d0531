* ring.spice  Current-starved ring oscillator, the deglitch clock
* Written by tapsor.netlist from the design's [ring] section (5 stages, 48 resistor units of 22 um and 2 dummies); do not edit.

* VREF drives the resistor into the NMOS bias diode, and a mirror copies the
* current into the PMOS diode. Each stage is an inverter between a PMOS and
* an NMOS starve device, and two inverters square the last stage onto clk.
* The resistor units are listed in the order the layout walks them, and each
* of their rows has a dummy at both ends with every terminal on vss.
.subckt ring vdd vss vref clk
* bias resistor
XRB_1 vref rb_1 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_4 rb_3 rb_4 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_5 rb_4 rb_5 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_6 rb_5 rb_6 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_7 rb_6 rb_7 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_8 rb_7 rb_8 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_9 rb_8 rb_9 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_10 rb_9 rb_10 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_11 rb_10 rb_11 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_12 rb_11 rb_12 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_13 rb_12 rb_13 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_14 rb_13 rb_14 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_15 rb_14 rb_15 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_16 rb_15 rb_16 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_17 rb_16 rb_17 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_18 rb_17 rb_18 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_19 rb_18 rb_19 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_20 rb_19 rb_20 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_21 rb_20 rb_21 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_22 rb_21 rb_22 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_23 rb_22 rb_23 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_24 rb_23 rb_24 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_25 rb_24 rb_25 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_26 rb_25 rb_26 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_27 rb_26 rb_27 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_28 rb_27 rb_28 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_29 rb_28 rb_29 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_30 rb_29 rb_30 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_31 rb_30 rb_31 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_32 rb_31 rb_32 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_33 rb_32 rb_33 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_34 rb_33 rb_34 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_35 rb_34 rb_35 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_36 rb_35 rb_36 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_37 rb_36 rb_37 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_38 rb_37 rb_38 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_39 rb_38 rb_39 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_40 rb_39 rb_40 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_41 rb_40 rb_41 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_42 rb_41 rb_42 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_43 rb_42 rb_43 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_44 rb_43 rb_44 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_45 rb_44 rb_45 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_46 rb_45 rb_46 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_47 rb_46 rb_47 vss sky130_fd_pr__res_high_po_0p35 l=22
XRB_48 rb_47 nbias vss sky130_fd_pr__res_high_po_0p35 l=22
* dummies
XD_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=22
XD_2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=22
* bias diodes and mirror
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 1
XPS_1 ps_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_1 s_2 s_1 ps_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_1 s_2 s_1 ns_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_1 ns_1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2
XPS_2 ps_2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_2 s_3 s_2 ps_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_2 s_3 s_2 ns_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_2 ns_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3
XPS_3 ps_3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_3 s_4 s_3 ps_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_3 s_4 s_3 ns_3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_3 ns_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 4
XPS_4 ps_4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_4 s_5 s_4 ps_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_4 s_5 s_4 ns_4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_4 ns_4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 5
XPS_5 ps_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI_5 s_1 s_5 ps_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI_5 s_1 s_5 ns_5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS_5 ns_5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output buffer
XNO1 buf s_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO1 buf s_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO2 clk buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO2 clk buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring
