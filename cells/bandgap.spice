* bandgap.spice  Bandgap core with op-amp, bias and start-up
* Written by tapsor.netlist from the design (8 Q2 units, a = 14, b = 138, tap units = 24); do not edit.

* The op-amp inputs sit at the taps of R1 (Q1 side) and R2 (Q2 side), and
* the driver drain vdrv is joined to vref by the level above. The bias
* string runs from VREF through 30 res_high_po segments.
.subckt bandgap vdd vss vref vdrv bg_ready
Xpnp e1 e2 vss pnp_array
Xres vref tap1 e1 tap2 y e2 vss res_array
Xbias vref ibias vss bias
Xamp vdd vss tap1 tap2 ibias gate pbias vdrv opamp
Xstart vdd vss vref gate pbias bg_ready startup
.ends bandgap
