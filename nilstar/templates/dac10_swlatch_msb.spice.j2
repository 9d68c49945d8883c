* {{ header }}
* MSB switch-latch cell: the latch and the MSB switch pair on the cell's common node NB
.subckt {{ prefix }}_swlatch_msb D CK NB OUTP OUTN AVDD DVDD VSWL VSS
XL D CK GP GN DVDD VSWL VSS {{ prefix }}_latch
XSWP OUTP GP NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.msb_w }} l={{ switch.length }}{{ drawn("XSWP") }}
XSWN OUTN GN NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.msb_w }} l={{ switch.length }}{{ drawn("XSWN") }}
.ends {{ prefix }}_swlatch_msb
