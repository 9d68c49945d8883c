nilstar {{ prefix }} MSB and LSB cells at {{ process }} {{ temp }} C
* {{ header }}
.lib {{ library }} {{ process }}
.option temp={{ temp }}

* cells
{{ cells }}
* DUT
{%- for point in points %}
* {{ point.name }}
XMSB{{ point.index }} AVDD{{ point.index }} VBP{{ point.index }} VBC{{ point.index }} VSWL{{ point.index }} DVDD OPMSB{{ point.index }} ONMSB{{ point.index }} {{ prefix }}_msb
XLSB{{ point.index }} AVDD{{ point.index }} VBP{{ point.index }} VBC{{ point.index }} VSWL{{ point.index }} DVDD OPLSB{{ point.index }} ONLSB{{ point.index }} {{ prefix }}_lsb
{%- endfor %}

* stimulus
VDVDD DVDD 0 {{ dvdd }}
{%- for point in points %}
* {{ point.name }}
VAVDD{{ point.index }} AVDD{{ point.index }} 0 {{ point.vdd }}
VVBP{{ point.index }} VBP{{ point.index }} 0 {{ point.vbp }}
VVBC{{ point.index }} VBC{{ point.index }} 0 {{ point.vbc }}
VVSWL{{ point.index }} VSWL{{ point.index }} 0 {{ point.vswl }}
VPMSB{{ point.index }} OPMSB{{ point.index }} 0 {{ vout }}
VNMSB{{ point.index }} ONMSB{{ point.index }} 0 0
VPLSB{{ point.index }} OPLSB{{ point.index }} 0 {{ vout }}
VNLSB{{ point.index }} ONLSB{{ point.index }} 0 0
{%- endfor %}

* probes
.control
set num_threads=1
op
{%- for probe in probes %}
print {{ probe }} {{ ">" if loop.first else ">>" }} {{ result }}
{%- endfor %}
.endc
.end
