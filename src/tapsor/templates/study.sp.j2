* study  Bandgap rows of one corner, every temperature in one run
* Written by tapsor.characterise for {{ corner.name }}; do not edit.

* One circuit carries the tc, psrr, line and current runs and the started
* references of the start-up runs. The start-up runs from 0 V, the loop runs
* and the mismatch runs source circuits of their own. The cell is the bench
* copy bandgap_offset, whose vos source is 0 V except in the offset start-up
* runs.
{{ header }}
.param vos=0
{% for cell in cells -%}
.include {{ cell }}
{% endfor %}
Vdd vdd 0 dc {vdd} ac 0 pwl(0 0 1u {vdd})
Xdut vdd 0 vref vref bg_ready bandgap_offset
Cload vref 0 {{ cload }}
.nodeset v(vref)=1.23

.control
set wr_singlescale
set wr_vecnames
{% for line in control -%}
{{ line }}
{% endfor -%}
.endc
.end
