nilstar bias sweep at {{ process }}
* {{ header }}
.lib {{ library }} {{ process }}
VSW sw 0 0
{%- for bias in biases %}
VD{{ bias.index }} d{{ bias.index }} 0 {{ bias.drain }}
VB{{ bias.index }} b{{ bias.index }} 0 {{ bias.body }}
VO{{ bias.index }} o{{ bias.index }} 0 {{ bias.offset }}
E{{ bias.index }} g{{ bias.index }} o{{ bias.index }} sw 0 {{ bias.scale }}
X{{ bias.index }} d{{ bias.index }} g{{ bias.index }} 0 b{{ bias.index }} {{ bias.model }} w={{ bias.width }} l={{ bias.length }}
{%- endfor %}
.save {{ vectors | join(" ") }}
.control
set num_threads=1
{%- for temp in temps %}
option temp={{ temp }}
dc VSW 0 {{ span }} {{ step }}
wrdata sweep{{ loop.index0 }}.txt {{ vectors | join(" ") }}
{%- endfor %}
.endc
.end
