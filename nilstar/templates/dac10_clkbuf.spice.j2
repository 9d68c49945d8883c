* {{ header }}
* clock buffer: {{ latch.clock_stages | length }} inverters from the CLK pin to every latch's CK
.subckt {{ prefix }}_clkbuf CLK CK DVDD VSS
{%- for stage in latch.clock_stages %}
{%- set input = "CLK" if loop.first else "C" ~ loop.index0 %}
{%- set output = "CK" if loop.last else "C" ~ loop.index %}
XN{{ loop.index }} {{ output }} {{ input }} VSS VSS sky130_fd_pr__nfet_01v8 w={{ stage[0] }} l={{ latch.length }}{{ drawn("XN" ~ loop.index) }}
XP{{ loop.index }} {{ output }} {{ input }} DVDD DVDD sky130_fd_pr__pfet_01v8 w={{ stage[1] }} l={{ latch.length }}{{ drawn("XP" ~ loop.index) }}
{%- endfor %}
.ends {{ prefix }}_clkbuf
