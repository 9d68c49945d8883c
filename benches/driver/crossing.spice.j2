nilstar {{ prefix }} switch drivers at {{ process }} {{ temp }} C
* {{ header }}
.lib {{ library }} {{ process }}
.option temp={{ temp }}

* cells
{{ cells }}
* DUT
{%- for point in points %}
* {{ point.name }}, DVDD {{ point.dvdd }} V, {{ point.kind }} cell
X{{ point.index }} D{{ point.supply }} CK{{ point.supply }} NB{{ point.index }} OUT{{ point.index }} OUT{{ point.index }} AVDD{{ point.index }} DVDD{{ point.supply }} VSWL{{ point.index }} 0 {{ prefix }}_swlatch_{{ point.kind }}
VAVDD{{ point.index }} AVDD{{ point.index }} 0 {{ point.vdd }}
VVSWL{{ point.index }} VSWL{{ point.index }} 0 {{ point.vswl }}
ICELL{{ point.index }} AVDD{{ point.index }} NB{{ point.index }} {{ point.current }}
CNB{{ point.index }} NB{{ point.index }} 0 {{ node_f }}
VOUT{{ point.index }} OUT{{ point.index }} 0 {{ vout }}
{%- endfor %}

* stimulus: the first edge takes a 0, the second a 1 and the third a 0
{%- for supply in supplies %}
VDVDD{{ supply.index }} DVDD{{ supply.index }} 0 {{ supply.dvdd }}
VCK{{ supply.index }} CK{{ supply.index }} 0 pulse(0 {{ supply.dvdd }} {{ edge_ns[0] }}n {{ slew_ps }}p {{ slew_ps }}p {{ half_ns }}n {{ period_ns }}n)
VD{{ supply.index }} D{{ supply.index }} 0 pwl(0 0 {{ data_ns[0] }}n 0 {{ data_ns[0] }}n {{ supply.dvdd }} {{ data_ns[1] }}n {{ supply.dvdd }} {{ data_ns[1] }}n 0)
{%- endfor %}

.control
set num_threads=1
tran {{ step_ps }}p {{ stop_ns }}n
{%- for point in points %}
meas tran on{{ point.index }} find v(x{{ point.index }}.gp) when v(x{{ point.index }}.gp)=v(x{{ point.index }}.gn) from={{ edge_ns[1] }}n to={{ edge_ns[2] }}n
meas tran off{{ point.index }} find v(x{{ point.index }}.gp) when v(x{{ point.index }}.gp)=v(x{{ point.index }}.gn) from={{ edge_ns[2] }}n to={{ stop_ns }}n
meas tran gp_low{{ point.index }} find v(x{{ point.index }}.gp) at={{ edge_ns[2] }}n
meas tran gn_high{{ point.index }} find v(x{{ point.index }}.gn) at={{ edge_ns[2] }}n
meas tran gp_high{{ point.index }} find v(x{{ point.index }}.gp) at={{ edge_ns[1] }}n
meas tran gn_low{{ point.index }} find v(x{{ point.index }}.gn) at={{ edge_ns[1] }}n
meas tran qon{{ point.index }} integ i(vvswl{{ point.index }}) from={{ edge_ns[1] }}n to={{ edge_ns[2] }}n
meas tran qoff{{ point.index }} integ i(vvswl{{ point.index }}) from={{ edge_ns[2] }}n to={{ stop_ns }}n
{%- endfor %}
{%- for point in points %}
{%- for name in figures %}
print {{ name }}{{ point.index }} {{ ">" if loop.first and point.index == 0 else ">>" }} {{ result }}
{%- endfor %}
{%- endfor %}
.endc
.end
