* {{ header }}
* resistor network: R_T of OUTP and of OUTN, {{ p }} res_high_po segments in parallel each, and R_B,
* {{ q }} in series from RB to VSS, side by side in this order with a dummy at each end:
* {{ order }}
.subckt {{ prefix }}_rnet OUTP OUTN RB VSS
{%- for segment in segments %}
XR{{ loop.index0 }} {{ segment.top }} {{ segment.bottom }} VSS sky130_fd_pr__res_high_po w={{ width }} l={{ length }}
{%- endfor %}
.ends {{ prefix }}_rnet
