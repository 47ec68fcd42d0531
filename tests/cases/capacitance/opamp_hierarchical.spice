* opamp_hierarchical.spice  Not flattened, caps of the array sit in its own subcircuit
.subckt cap_array gate cz vss
C0 cz vss 0.6p
.ends
.subckt opamp vdd vss inp inn ibias gate pbias out
X0 gate cz vss cap_array
C0 gate vss 12.5f
.ends
