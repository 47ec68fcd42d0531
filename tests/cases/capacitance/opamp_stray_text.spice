* opamp_stray_text.spice  A line inside the subcircuit that is no SPICE element
.subckt opamp vdd vss inp inn ibias gate pbias out
C0 gate vss 12.5f
%% 12.5f gate vss
C2 cz vss 0.6p
.ends
