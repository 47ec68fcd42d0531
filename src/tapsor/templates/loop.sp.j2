* loop  Loop gain of the bandgap broken between vdrv and vref
* Written by tapsor.characterise for {{ corner.name }}; do not edit.

* The probe sources stay out of the circuit of the transient runs, because
* even at 0 V they move the start-up time by up to 0.8 us.
{{ header }}
{% for cell in cells -%}
.include {{ cell }}
{% endfor %}
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Xdut vdd 0 vref vdrv bg_ready bandgap
Vprobe vref vdrv dc 0 ac 0
Iprobe 0 vref dc 0 ac 0
Cload vref 0 {{ cload }}
.nodeset v(vref)=1.23
.end
