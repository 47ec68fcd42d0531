* opamp_gate_past.spice  Gate to vss just past 30 fF
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
C1 vss gate 17.51f
C2 cz vss 0.6p
C3 vss cz 399.9f
C4 gate cz 4.1p
C5 gate vdd 8.2f
.ends
