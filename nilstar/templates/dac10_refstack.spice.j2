* {{ header }}
* reference stack: {{ k }} units whose joined drains carry the reference current into R_B
.subckt {{ prefix }}_refstack AVDD VBP VBC RB
{%- for index in range(k) %}
XU{{ index }} AVDD VBP VBC RB {{ prefix }}_unit
{%- endfor %}
.ends {{ prefix }}_refstack
