nilstar latch bench: the charge that a switch-latch cell and the bench's clock-input model draw through CK
* {{ header }}
.lib {{ library }} {{ process }}
.option temp={{ temp }} reltol=1e-4 method=gear

* cells
{{ cells }}
{{ model }}
.param dvdd = {{ dvdd }}
.param t_edge = {{ t_edge }}

* supplies
VAVDD AVDD 0 {{ vdd }}
VDVDD DVDD 0 {dvdd}
VVSWL VSWL 0 {{ vswl }}
VVBP VBP 0 {{ vbp }}
VVBC VBC 0 {{ vbc }}

* cell, holding a 0, over its units
VCKC CKC 0 PULSE(0 {dvdd} 1n {t_edge} {t_edge} 10n 20n)
XC 0 CKC NB OUTP OUTN AVDD DVDD VSWL 0 {{ cell }}
{%- for unit in units %}
XU{{ loop.index0 }} AVDD VBP VBC NB {{ unit }}
{%- endfor %}
RP OUTP 0 {{ r_t }}
RN OUTN 0 {{ r_t }}

* model of one clock input, its gates without the wiring that this deck measures
.param c_clock_wiring = 0
VCKM CKM 0 PULSE(0 {dvdd} 1n {t_edge} {t_edge} 10n 20n)
XM CKM DVDD 0 clock_inputs count=1

.control
tran 1p 4n
* the sources' currents flow into their positive pins, so the charge drawn is the negative integral
meas tran cellq integ i(vckc) from=0.5n to=4n > /dev/null
meas tran modelq integ i(vckm) from=0.5n to=4n > /dev/null
let cellf = -cellq / {{ dvdd }}
let modelf = -modelq / {{ dvdd }}
echo "clock_charge $&cellf $&modelf"
.endc
.end
