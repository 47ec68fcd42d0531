* opamp_short_line.spice  A capacitor line without its value
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
C1 vss gate
C2 cz vss 0.6p
.ends
