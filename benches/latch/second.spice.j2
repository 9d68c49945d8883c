nilstar latch second opinion: clock buffer into a finely divided wire, then MSB cells from ideal clock ramps
* {{ header }}
.lib {{ library }} {{ process }}
.option temp={{ temp }} reltol=1e-4 method=gear

* cells
{{ cells }}
.param dvdd = {{ dvdd }}
.param period = {{ period }}
.param t_edge = {{ t_edge }}
.param e0 = {{ t_first }}
.param ramp = {t_edge / 2}
.param h = {period / 2}
.param near_slew = {t_edge}
.param far_slew = {t_edge}

* supplies
VAVDD AVDD 0 {{ vdd }}
VDVDD DVDD 0 {dvdd}
VVSWL VSWL 0 {{ vswl }}
VVBP VBP 0 {{ vbp }}
VVBC VBC 0 {{ vbc }}

* buffer: the wire in {{ sections }} sections, the clock inputs as a hand figure spread evenly along it
VCLK CLK 0 PULSE(0 {dvdd} {e0 - ramp} {t_edge} {t_edge} {h - t_edge} {period})
XBUF CLK W0 DVDD 0 dac10_clkbuf
C0 W0 0 {{ load / sections / 2 }}
{%- for index in range(1, sections + 1) %}
R{{ index }} W{{ index - 1 }} W{{ index }} {{ r_wire / sections }}
C{{ index }} W{{ index }} 0 {{ load / sections / (2 if index == sections else 1) }}
{%- endfor %}

* cells: each clock pin from a ramp of its end's slew, 50 % at e0 + k period
VCKN CKN 0 PULSE(0 {dvdd} {e0 - near_slew / 2} {near_slew} {near_slew} {h - near_slew} {period})
VCKF CKF 0 PULSE(0 {dvdd} {e0 - far_slew / 2} {far_slew} {far_slew} {h - far_slew} {period})
VD D 0 PWL(0 0 {e0 + h - ramp} 0 {e0 + h + ramp} {dvdd}
+ {e0 + period + h - ramp} {dvdd} {e0 + period + h + ramp} 0)
XN D CKN NBN OUTPN OUTNN AVDD DVDD VSWL 0 dac10_swlatch_msb
XF D CKF NBF OUTPF OUTNF AVDD DVDD VSWL 0 dac10_swlatch_msb
{%- for cell in ("N", "F") %}
{%- for index in range(4) %}
XU{{ cell }}{{ index }} AVDD VBP VBC NB{{ cell }} dac10_quad
{%- endfor %}
{%- endfor %}
* outputs at the full-scale voltage
VOUT OUT 0 {{ vfs }}
VOPN OUTPN OUT 0
VONN OUTNN OUT 0
VOPF OUTPF OUT 0
VONF OUTNF OUT 0

.control
* made before the first run, so the second still sees them
let near = 0
let far = 0
let nearramp = 0
let farramp = 0
let mid = {{ dvdd }} / 2
let low = {{ dvdd }} * 0.3
let high = {{ dvdd }} * 0.7
let stop = {{ t_first }} + 2.5 * {{ period }}
tran 1n $&stop
meas tran neardelay trig v(clk) val=$&mid rise=1 targ v(w0) val=$&mid rise=1 > /dev/null
meas tran fardelay trig v(clk) val=$&mid rise=1 targ v(w{{ sections }}) val=$&mid rise=1 > /dev/null
meas tran nearslew trig v(w0) val=$&low rise=1 targ v(w0) val=$&high rise=1 > /dev/null
meas tran farslew trig v(w{{ sections }}) val=$&low rise=1 targ v(w{{ sections }}) val=$&high rise=1 > /dev/null
* each ramp takes the slope of its end's edge from 30 to 70 %, where a linear ramp spends 40 % of
* its time; the slope from 50 to 90 % put the cells' gates 30 ps later than the bench on the schematic
let nearramp = nearslew / 0.4
let farramp = farslew / 0.4
let near = neardelay
let far = fardelay
alterparam near_slew = $&nearramp
alterparam far_slew = $&farramp
reset
tran 1n $&stop
{%- set gate_mid = (dvdd + vswl) / 2 %}
{%- for cell in ("n", "f") %}
let from = {{ t_first }} + {{ period }} * 3 / 4
meas tran gprise{{ cell }} trig v(ck{{ cell }}) val=$&mid td=$&from rise=1 targ v(x{{ cell }}.gp) val={{ gate_mid }} td=$&from fall=1 > /dev/null
meas tran gnrise{{ cell }} trig v(ck{{ cell }}) val=$&mid td=$&from rise=1 targ v(x{{ cell }}.gn) val={{ gate_mid }} td=$&from rise=1 > /dev/null
let from = {{ t_first }} + {{ period }} * 7 / 4
meas tran gpfall{{ cell }} trig v(ck{{ cell }}) val=$&mid td=$&from rise=1 targ v(x{{ cell }}.gp) val={{ gate_mid }} td=$&from rise=1 > /dev/null
meas tran gnfall{{ cell }} trig v(ck{{ cell }}) val=$&mid td=$&from rise=1 targ v(x{{ cell }}.gn) val={{ gate_mid }} td=$&from fall=1 > /dev/null
{%- endfor %}
echo "second $&near $&far $&nearramp $&farramp $&gprisen $&gnrisen $&gpfalln $&gnfalln $&gprisef $&gnrisef $&gpfallf $&gnfallf"
.endc
.end
