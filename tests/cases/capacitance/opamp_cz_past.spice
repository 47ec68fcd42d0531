* opamp_cz_past.spice  Cz to vss just past 1 pF
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
C1 vss gate 17.49f
C2 cz vss 0.6p
C3 vss cz 400.1f
C4 gate cz 4.1p
C5 cz vdd 55.0f
.ends
