nilstar {{ prefix }}_rnet at res {{ res }}
* {{ header }}
.lib {{ library }} {{ section }}

* cells
{{ rnet }}
* DUT: each resistance against 1 V
XOHM TP TN TB 0 {{ prefix }}_rnet
VTP TP 0 1
VTN TN 0 1
VTB TB 0 1

* DUT: the loop's VREF across R_B, and N / k of its current into each R_T
XCAL OUTP OUTN RB 0 {{ prefix }}_rnet
VREF RB 0 {{ vref }}
FP OUTP 0 VREF {{ gain }}
FN OUTN 0 VREF {{ gain }}

* DUT: a reference current fixed at its typical value, N I_u into each R_T
XFIX UP UN UB 0 {{ prefix }}_rnet
IUP 0 UP {{ current }}
IUN 0 UN {{ current }}
IUB 0 UB 0

* probes
.control
set num_threads=1
{%- for temp in temps %}
option temp={{ temp }}
op
wrdata {{ result }}{{ loop.index0 }}.txt 1/abs(i(VTP)) 1/abs(i(VTN)) 1/abs(i(VTB)) v(OUTP) v(OUTN) v(UP) v(UN)
{%- endfor %}
.endc
.end
