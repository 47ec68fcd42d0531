* opamp_bad_value.spice  A capacitor value that is not a SPICE number
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
C1 vss gate 17.49x
C2 cz vss 0.6p
.ends
