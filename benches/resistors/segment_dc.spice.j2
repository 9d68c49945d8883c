nilstar R_B segment at res {{ section }}
* {{ header }}
.lib {{ library }} {{ section }}
* DUT
V1 top 0 1
XR top 0 0 {{ model }} w={{ width }} l={{ length }}
.control
set num_threads=1
{%- for temp in temps %}
option temp={{ temp }}
dc V1 1 1 1
wrdata r{{ loop.index0 }}.txt i(V1)
{%- endfor %}
.endc
.end
