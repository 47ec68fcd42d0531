* {{ name }}.spice  Bandgap core with op-amp, bias and start-up{% if offset %}, offset source for benches{% endif %}
* Written by tapsor.netlist from the design ({{ q2_units }} Q2 units, a = {{ a }}, b = {{ b }}, tap units = {{ tap_units }}); do not edit.

* The op-amp inputs sit at the taps of R1 (Q1 side) and R2 (Q2 side), and
* the driver drain vdrv is joined to vref by the level above. The bias
* string runs from VREF through {{ bias_units }} res_high_po segments.
.subckt {{ name }} vdd vss vref vdrv bg_ready
Xpnp e1 e2 vss pnp_array
Xres vref tap1 e1 tap2 y e2 vss res_array
Xbias vref ibias vss bias
{% if offset -%}
Vos inp tap1 {vos}
Xamp vdd vss inp tap2 ibias gate pbias vdrv opamp
{% else -%}
Xamp vdd vss tap1 tap2 ibias gate pbias vdrv opamp
{% endif -%}
Xstart vdd vss vref gate pbias bg_ready startup
.ends {{ name }}
