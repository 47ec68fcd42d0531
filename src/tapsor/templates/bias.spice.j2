* bias.spice  Bias string of the bandgap from VREF to IBIAS
* Written by tapsor.netlist from the design's [bias] section ({{ units }} units in {{ rows }} rows of {{ per_row }}); do not edit.

* The units are listed in the order the layout walks them, row by row, and
* each row has a dummy at both ends with every terminal on vss.
.subckt bias vref ibias vss
{{ resistor_series("XRB", "vref", "ibias", "vss", device, length, units) }}
* dummies
{% for k in range(1, dummies + 1) -%}
XD_{{ k }} vss vss vss {{ device }} l={{ "%g" | format(length) }}
{% endfor -%}
.ends bias
