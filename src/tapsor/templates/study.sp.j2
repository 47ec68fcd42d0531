* study  Bandgap rows of one corner, every temperature in one run
* Written by tapsor.characterise for {{ corner.name }}; do not edit.

* One circuit carries every bench of the bandgap rows. The probe source
* joins vdrv to vref at 0 V, so tc, startup, psrr and line see the cell as
* their own decks do, and the loop runs inject through it. The cell is the
* bench copy bandgap_offset, whose vos source is 0 V except in the offset
* start-up runs.
{{ header }}
.param vos=0
{% for cell in cells -%}
.include {{ cell }}
{% endfor %}
Vdd vdd 0 dc {vdd} ac 0 pwl(0 0 1u {vdd})
Xdut vdd 0 vref vdrv bg_ready bandgap_offset
Vprobe vref vdrv dc 0 ac 0
Iprobe 0 vref dc 0 ac 0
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
