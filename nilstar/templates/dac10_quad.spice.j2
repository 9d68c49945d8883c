* {{ header }}
* quad: 2 x 2 units of one DAC cell, outputs joined
.subckt {{ prefix }}_quad AVDD VBP VBC OUT
{%- for index in range(4) %}
XU{{ index }} AVDD VBP VBC OUT {{ prefix }}_unit
{%- endfor %}
.ends {{ prefix }}_quad
