* opamp.spice  Folded-cascode op-amp with PMOS driver of the bandgap
* Written by tapsor.netlist from the design's [opamp] section; do not edit.

* The NMOS pair folds into PMOS sources near vdd, and a low-voltage NMOS
* cascode mirror takes the output (gate) to within 0.3 V of vss. The driver
* gate is compensated to vdd, so the driver's source-gate voltage follows the
* supply above the dominant pole. ibias is the bias current from VREF, and
* pbias is brought out for the start-up kick.
.subckt opamp vdd vss inp inn ibias gate pbias out
* bias
{{ fet("XNB0", "ibias", "ibias", "vss", "vss", "nfet", bias_w_um, bias_l_um) }}
{{ fet("XNB1", "pbias", "ibias", "vss", "vss", "nfet", bias_w_um, bias_l_um) }}
{{ fet("XNB2", "bpc", "ibias", "vss", "vss", "nfet", bias_w_um, bias_l_um) }}
{{ fet_series("XPB0", "pbias", "pbias", "vdd", "vdd", "pfet", source_w_um, source_l_um, source_series) }}
{{ fet("XPB1", "bpc", "bpc", "vdd", "vdd", "pfet", bias_cascode_p_w_um, bias_cascode_p_l_um) }}
{{ fet_series("XPB2", "bnc", "pbias", "vdd", "vdd", "pfet", source_w_um, source_l_um, source_series) }}
{{ fet("XNBC", "bnc", "bnc", "vss", "vss", "nfet", bias_cascode_n_w_um, bias_cascode_n_l_um) }}
* tail and input pair
{% for k in range(1, tail_units + 1) -%}
{{ fet("XNT_%d" % k, "tail", "ibias", "vss", "vss", "nfet", bias_w_um, bias_l_um) }}
{% endfor -%}
{{ fet("XN1", "a1", "inp", "tail", "vss", "nfet", pair_w_um, pair_l_um, pair_fingers) }}
{{ fet("XN2", "a2", "inn", "tail", "vss", "nfet", pair_w_um, pair_l_um, pair_fingers) }}
* sources of the fold
{% for k in range(1, source_units + 1) -%}
{{ fet_series("XP1_%d" % k, "a1", "pbias", "vdd", "vdd", "pfet", source_w_um, source_l_um, source_series) }}
{{ fet_series("XP2_%d" % k, "a2", "pbias", "vdd", "vdd", "pfet", source_w_um, source_l_um, source_series) }}
{% endfor -%}
* folded cascodes and low-voltage mirror, diode on the inn side
{{ fet("XP3", "gate", "bpc", "a1", "vdd", "pfet", cascode_p_w_um, cascode_p_l_um) }}
{{ fet("XP4", "m2", "bpc", "a2", "vdd", "pfet", cascode_p_w_um, cascode_p_l_um) }}
{{ fet("XN5", "m2", "bnc", "c2", "vss", "nfet", cascode_n_w_um, cascode_n_l_um) }}
{{ fet("XN6", "gate", "bnc", "c1", "vss", "nfet", cascode_n_w_um, cascode_n_l_um) }}
{{ fet("XN3", "c2", "m2", "vss", "vss", "nfet", mirror_w_um, mirror_l_um) }}
{{ fet("XN4", "c1", "m2", "vss", "vss", "nfet", mirror_w_um, mirror_l_um) }}
* driver
{{ fet("XPD", "out", "gate", "vdd", "vdd", "pfet", driver_w_um, driver_l_um, driver_fingers) }}
* compensation, top plates on the driver gate, zero resistor to vdd
{% for k in range(1, cap_units + 1) -%}
XC_{{ k }} gate cz {{ mim }} w={{ "%g" % cap_w_um }} l={{ "%g" % cap_l_um }}
{% endfor -%}
{{ resistor_series("XRZ", "cz", "vdd", "vss", zero_resistor, zero_l_um, zero_units) }}
* dummies at the ends of the matched rows, gates off
{% for name, kind, width, length in dummies -%}
{% set rail = "vss" if kind == "nfet" else "vdd" -%}
{{ fet(name, rail, rail, rail, rail, kind, width, length) }}
{% endfor -%}
.ends opamp
