* startup.spice  Start-up of the bandgap with its ready flag
* Written by tapsor.netlist from the design's [startup] section; do not edit.

* The detector stack on VREF fights a resistor pull-up, and two inverters
* square its output. While VREF is below the threshold, start is high: the
* start device pulls the driver gate down and the kick pulls the op-amp's
* PMOS bias down, because that bias node charges too slowly on a fast ramp.
.subckt startup vdd vss vref gate pbias bg_ready
* detector
XRPU_1 vdd rpu_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XRPU_2 rpu_1 rpu_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XRPU_3 rpu_2 rpu_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XRPU_4 rpu_3 rpu_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XRPU_5 rpu_4 rpu_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XRPU_6 rpu_5 rpu_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XRPU_7 rpu_6 rpu_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XRPU_8 rpu_7 det vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XND_1 det vref nd_1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_2 nd_1 vref nd_2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_3 nd_2 vref nd_3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_4 nd_3 vref nd_4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_5 nd_4 vref nd_5 vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_6 nd_5 vref nd_6 vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_7 nd_6 vref nd_7 vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_8 nd_7 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* flag and start signal
XNI1 bg_ready det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1 bg_ready det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI2 start bg_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2 start bg_ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start device
XNS gate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias kick
XNK pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends startup
