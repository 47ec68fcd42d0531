* pnp_array.spice  Common-centroid substrate PNP array
* Written by tapsor.netlist from the array size ({{ q2_units }} active Q2 units); do not edit.

* Q1 is the centre unit of a 5 x 5 grid, the Q2 units are its active neighbours,
* and every other unit is a dummy with all terminals on vss.
.subckt pnp_array e1 e2 vss
XQ1 vss vss e1 {{ device }}
{% for k in range(1, q2_units + 1) -%}
XQ2_{{ k }} vss vss e2 {{ device }}
{% endfor -%}
{% for k in range(1, dummies + 1) -%}
XD{{ k }} vss vss vss {{ device }}
{% endfor -%}
.ends pnp_array
