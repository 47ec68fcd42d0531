* opamp_vss_and_vsubs.spice  Substrate VSUBS beside a separate vss net
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 2.5f
C1 VSUBS gate 27.51f
C2 cz VSUBS 0.6p
C3 vss cz 399.9f
C4 vss VSUBS 88.0f
.ends
