* {{ header }}
* MSB cell: four quads (16 units) on the common node NB under the switch pair
.subckt {{ prefix }}_msb AVDD VBP VBC GP GN OUTP OUTN
{%- for index in range(4) %}
XQ{{ index }} AVDD VBP VBC NB {{ prefix }}_quad
{%- endfor %}
XSWP OUTP GP NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.msb_w }} l={{ switch.length }}
XSWN OUTN GN NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.msb_w }} l={{ switch.length }}
.ends {{ prefix }}_msb
