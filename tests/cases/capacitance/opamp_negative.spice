* opamp_negative.spice  A negative capacitor
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
C1 vss gate -2f
C2 cz vss 0.6p
.ends
