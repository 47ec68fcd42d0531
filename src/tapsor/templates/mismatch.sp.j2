* mismatch  {{ copies }} bandgap copies of one corner, each its own mismatch sample
* Written by tapsor.characterise for {{ corner.name }}; do not edit.

* The kit draws the mismatch of every device instance on its own, so the
* copies are independent samples of one seed, and one operating point gives
* them all.
{{ header }}
{% for cell in cells -%}
.include {{ cell }}
{% endfor %}
Vdd vdd 0 {vdd}
{% for index in range(copies) -%}
X{{ index }} vdd 0 vref{{ index }} vref{{ index }} bg_ready{{ index }} bandgap
{% endfor -%}
.nodeset{% for index in range(copies) %} v(vref{{ index }})=1.23{% endfor %}
.end
