* ring.spice  Current-starved ring oscillator, the deglitch clock
* Written by tapsor.netlist from the design's [ring] section ({{ stages }} stages, {{ resistor_segments }} resistor units of {{ "%g" | format(resistor_l_um) }} um and {{ dummies }} dummies); do not edit.

* VREF drives the resistor into the NMOS bias diode, and a mirror copies the
* current into the PMOS diode. Each stage is an inverter between a PMOS and
* an NMOS starve device, and two inverters square the last stage onto clk.
* The resistor units are listed in the order the layout walks them, and each
* of their rows has a dummy at both ends with every terminal on vss.
.subckt ring vdd vss vref clk
* bias resistor
{{ resistor_series("XRB", "vref", "nbias", "vss", device, resistor_l_um, resistor_segments) }}
* dummies
{% for k in range(1, dummies + 1) -%}
XD_{{ k }} vss vss vss {{ device }} l={{ "%g" | format(resistor_l_um) }}
{% endfor -%}
* bias diodes and mirror
{{ fet("XNB", "nbias", "nbias", "vss", "vss", "nfet", mirror_n_w_um, mirror_n_l_um) }}
{{ fet("XNM", "pbias", "nbias", "vss", "vss", "nfet", mirror_n_w_um, mirror_n_l_um) }}
{{ fet("XPB", "pbias", "pbias", "vdd", "vdd", "pfet", mirror_p_w_um, mirror_p_l_um) }}
{% for k in range(1, stages + 1) -%}
{%- set input = "s_%d" % k -%}
{%- set output = "s_%d" % (k % stages + 1) -%}
* stage {{ k }}
{{ fet("XPS_%d" % k, "ps_%d" % k, "pbias", "vdd", "vdd", "pfet", mirror_p_w_um, mirror_p_l_um) }}
{{ fet("XPI_%d" % k, output, input, "ps_%d" % k, "vdd", "pfet", stage_p_w_um, stage_l_um) }}
{{ fet("XNI_%d" % k, output, input, "ns_%d" % k, "vss", "nfet", stage_n_w_um, stage_l_um) }}
{{ fet("XNS_%d" % k, "ns_%d" % k, "nbias", "vss", "vss", "nfet", mirror_n_w_um, mirror_n_l_um) }}
{% endfor -%}
* output buffer
{{ fet("XNO1", "buf", "s_1", "vss", "vss", "nfet", buffer_w_um, buffer_l_um) }}
{{ fet("XPO1", "buf", "s_1", "vdd", "vdd", "pfet", buffer_w_um, buffer_l_um) }}
{{ fet("XNO2", "clk", "buf", "vss", "vss", "nfet", buffer_w_um, buffer_l_um) }}
{{ fet("XPO2", "clk", "buf", "vdd", "vdd", "pfet", buffer_w_um, buffer_l_um) }}
.ends ring
