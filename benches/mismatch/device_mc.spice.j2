nilstar mismatch of {{ name }} W = {{ width }} um L = {{ length }} um
* {{ header }}
.lib {{ library }} {{ process }}_mm
.option temp={{ temp }} seed={{ seed }}
VDD avdd 0 {{ vdd }}
VG gate 0 {{ gate }}
VD drain 0 {{ drain }}
{#- a zero-volt source per drain reads each instance's current #}
{%- for index in range(count) %}
VI{{ index }} drain d{{ index }} 0
X{{ index }} d{{ index }} gate {{ source }} {{ body }} {{ model }} w={{ width }} l={{ length }}
{%- endfor %}
.save {{ vectors | join(" ") }}
.control
set num_threads=1
op
wrdata mc.txt {{ vectors | join(" ") }}
.endc
.end
