* opamp.spice  Folded-cascode op-amp with PMOS driver of the bandgap
* Written by tapsor.netlist from the design's [opamp] section; do not edit.

* The NMOS pair folds into PMOS sources near vdd, and a low-voltage NMOS
* cascode mirror takes the output (gate) to within 0.3 V of vss. The driver
* gate is compensated to vdd, so the driver's source-gate voltage follows the
* supply above the dominant pole. ibias is the bias current from VREF, and
* pbias is brought out for the start-up kick.
.subckt opamp vdd vss inp inn ibias gate pbias out
* bias
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 bpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB0_1 pbias pbias pb0_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB0_2 pb0_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB1 bpc bpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB2_1 bnc pbias pb2_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB2_2 pb2_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNBC bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail and input pair
XNT_1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT_2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT_3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 a1 inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=9 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XN2 a2 inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=9 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* sources of the fold
XP1_1_1 a1 pbias p1_1_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP1_1_2 p1_1_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2_1_1 a2 pbias p2_1_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2_1_2 p2_1_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP1_2_1 a1 pbias p1_2_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP1_2_2 p1_2_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2_2_1 a2 pbias p2_2_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2_2_2 p2_2_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* folded cascodes and low-voltage mirror, diode on the inn side
XP3 gate bpc a1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 m2 bpc a2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 m2 bnc c2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN6 gate bnc c1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 c2 m2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4 c1 m2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* driver
XPD out gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* compensation, top plates on the driver gate, zero resistor to vdd
XC_1 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_2 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_3 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_4 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_5 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_6 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_7 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_8 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_9 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_10 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_11 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC_12 gate cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ_1 cz rz_1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZ_2 rz_1 vdd vss sky130_fd_pr__res_high_po_0p35 l=20
* dummies at the ends of the matched rows, gates off
XDN_1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN_2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN_3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN_4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN_5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN_6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN_7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN_8 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN_9 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN_10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDP_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDP_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends opamp
