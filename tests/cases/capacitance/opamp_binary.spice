* binary.spice  Not text
.subckt opamp gate vss cz
C0 gate vss 1ÿþ2f
.ends
