* opamp_no_cz.spice  Cz left unlabelled, so Magic names it from a corner
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
C1 vss gate 17.49f
C2 a_n4100_2250# vss 0.6p
C3 vss a_n4100_2250# 399.9f
.ends
