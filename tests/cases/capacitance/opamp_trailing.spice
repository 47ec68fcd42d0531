* opamp_trailing.spice  A capacitor line with a parameter after its value
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f m=2
C2 cz vss 0.6p
.ends
