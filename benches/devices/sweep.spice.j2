nilstar device sweep at {{ corner }}
* {{ header }}
.lib {{ library }} {{ process }}
.option temp={{ temp }}
VB body 0 {{ vdd }}
VG gate 0 0
{%- for group in groups %}
VS{{ group.index }} src{{ group.index }} 0 {{ group.source }}
{%- for device in group.devices %}
VD{{ device.index }} drain{{ device.index }} 0 {{ group.drain }}
X{{ device.index }} drain{{ device.index }} gate src{{ group.index }} {{ group.body }} {{ group.model }} w={{ group.width }} l={{ device.length }}
{%- endfor %}
{%- endfor %}
{#- device parameters reach the sweep's vectors only when saved by name #}
.save {{ vectors | join(" ") }}
.control
set num_threads=1
dc VG 0 {{ vdd }} {{ step }}
wrdata sweep.txt {{ vectors | join(" ") }}
.endc
.end
