* opamp_truncated.spice  Cut off before the end of the subcircuit
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
C1 vss gate 17.49f
C2 cz vss 0.6p
