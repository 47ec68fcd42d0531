* opamp_vsubs.spice  Substrate named VSUBS, no vss label on it
.subckt opamp vdd inp inn ibias gate pbias out
C0 gate VSUBS 12.5f
C1 VSUBS gate 17.51f
C2 cz VSUBS 0.6p
C3 VSUBS cz 399.9f
C4 gate cz 4.1p
.ends
