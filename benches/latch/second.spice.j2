nilstar latch second opinion: clock buffer into a hand-figure load, then the MSB cell from an ideal clock ramp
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
.param slew = {t_edge}

* supplies
VAVDD AVDD 0 {{ vdd }}
VDVDD DVDD 0 {dvdd}
VVSWL VSWL 0 {{ vswl }}
VVBP VBP 0 {{ vbp }}
VVBC VBC 0 {{ vbc }}

* buffer: every clock input as a gate capacitance, and the wire
VCLK CLK 0 PULSE(0 {dvdd} {e0 - ramp} {t_edge} {t_edge} {h - t_edge} {period})
XBUF CLK CK DVDD 0 dac10_clkbuf
CLOAD CK 0 {{ load }}

* cell: its clock pin from a ramp of the buffer's slew, 50 % at e0 + k period
VCK CKR 0 PULSE(0 {dvdd} {e0 - slew / 2} {slew} {slew} {h - slew} {period})
VD D 0 PWL(0 0 {e0 + h - ramp} 0 {e0 + h + ramp} {dvdd}
+ {e0 + period + h - ramp} {dvdd} {e0 + period + h + ramp} 0)
XM D CKR NB OUTP OUTN AVDD DVDD VSWL 0 dac10_swlatch_msb
XU0 AVDD VBP VBC NB dac10_quad
XU1 AVDD VBP VBC NB dac10_quad
XU2 AVDD VBP VBC NB dac10_quad
XU3 AVDD VBP VBC NB dac10_quad
RP OUTP 0 {{ r_t }}
RN OUTN 0 {{ r_t }}

.control
* made before the first run, so the second still sees them
let clocked = 0
let ramptime = 0
let mid = {{ dvdd }} / 2
let high = {{ dvdd }} * 0.9
let stop = {{ t_first }} + 2.5 * {{ period }}
tran 1n $&stop
meas tran buffer trig v(clk) val=$&mid rise=1 targ v(ck) val=$&mid rise=1 > /dev/null
meas tran ckslew trig v(ck) val=$&mid rise=1 targ v(ck) val=$&high rise=1 > /dev/null
* the slave's pass nfet takes CK itself, so the ramp follows the upper half of the buffer's edge,
* from 50 to 90 %, where a linear ramp spends 40 % of its time
let ramptime = ckslew / 0.4
let clocked = buffer
alterparam slew = $&ramptime
reset
tran 1n $&stop
let from = {{ t_first }} + {{ period }} * 3 / 4
meas tran gprise trig v(ckr) val=$&mid td=$&from rise=1 targ v(xm.gp) val={{ (dvdd + vswl) / 2 }} td=$&from fall=1 > /dev/null
meas tran gnrise trig v(ckr) val=$&mid td=$&from rise=1 targ v(xm.gn) val={{ (dvdd + vswl) / 2 }} td=$&from rise=1 > /dev/null
let from = {{ t_first }} + {{ period }} * 7 / 4
meas tran gpfall trig v(ckr) val=$&mid td=$&from rise=1 targ v(xm.gp) val={{ (dvdd + vswl) / 2 }} td=$&from rise=1 > /dev/null
meas tran gnfall trig v(ckr) val=$&mid td=$&from rise=1 targ v(xm.gn) val={{ (dvdd + vswl) / 2 }} td=$&from fall=1 > /dev/null
echo "second $&clocked $&ramptime $&gprise $&gnrise $&gpfall $&gnfall"
.endc
.end
