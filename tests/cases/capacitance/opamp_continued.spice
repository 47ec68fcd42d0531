* opamp_continued.spice  A capacitor line continued with a multiplier
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
+ m=2
C2 cz vss 0.6p
.ends
