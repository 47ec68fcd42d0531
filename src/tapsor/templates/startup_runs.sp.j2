* startup_runs  Start-up runs of one corner from all nodes at 0 V
* Written by tapsor.characterise for {{ corner.name }}; do not edit.

* The runs use uic, under which ngspice takes a node set for the initial
* voltage of its node, so this circuit holds none. Their started references
* run in the main circuit of the study. The cell is the bench copy
* bandgap_offset, as there.
{{ header }}
.param vos=0
{% for cell in cells -%}
.include {{ cell }}
{% endfor %}
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Xdut vdd 0 vref vref bg_ready bandgap_offset
Cload vref 0 {{ cload }}
.end
