* res_array.spice  Interdigitated res_high_po array of the bandgap core
* Written by tapsor.netlist from the design (a = {{ a }}, b = {{ b }}, tap units = {{ tap_units }}, {{ rows }} x {{ columns }} positions); do not edit.

* R1 = R1a + R1b and R2 = R2a + R2b are b units each with the op-amp tap t
* units from the emitter end, and R3 is a units. Every chain is listed in the
* order the layout walks it, and every dummy has both terminals on vss.
.subckt res_array vref tap1 e1 tap2 y e2 vss
{% for name, units in chains -%}
* {{ name }}
{% for instance, first, second in units -%}
X{{ instance }} {{ first }} {{ second }} vss {{ device }} l={{ length }}
{% endfor -%}
{% endfor -%}
* dummies
{% for k in range(1, dummies + 1) -%}
XD{{ k }} vss vss vss {{ device }} l={{ length }}
{% endfor -%}
.ends res_array
