nilstar mismatch of the {{ prefix }} unit
* {{ header }}
.lib {{ library }} {{ process }}_mm
.option temp={{ temp }} seed={{ seed }}
{{ unit }}
VDD avdd 0 {{ vdd }}
VBP vbp 0 {{ vbp }}
VBC vbc 0 {{ vbc }}
VOUT out 0 {{ vout }}
{%- for index in range(count) %}
VI{{ index }} o{{ index }} out 0
XU{{ index }} avdd vbp vbc o{{ index }} {{ prefix }}_unit
{%- endfor %}
.save {{ vectors | join(" ") }}
.control
set num_threads=1
op
wrdata mc.txt {{ vectors | join(" ") }}
.endc
.end
