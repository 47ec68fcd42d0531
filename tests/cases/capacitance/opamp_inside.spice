* opamp_inside.spice  Both pairs just inside their limits, caps in both orders
.subckt opamp vdd vss inp inn ibias gate pbias out
XPD out gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=42.32 as=7.25 ps=52.9 w=40 l=2
C0 gate vss 12.5f
C1 vss gate 17.49f
C2 cz vss 0.6p
C3 vss cz 399.9f
C4 gate cz 4.1p
C5 gate vdd 8.2f
C6 cz vdd 55.0f
C7 vdd vss 310f
C8 a_1200_n340# vss 0.07f **FLOATING
.ends
