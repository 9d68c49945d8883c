* {{ header }}
* LSB switch-latch cell: the latch, the LSB switch pair and the gate loads that give its driver the MSB load
.subckt {{ prefix }}_swlatch_lsb D CK NB OUTP OUTN AVDD DVDD VSWL VSS
XL D CK GP GN DVDD VSWL VSS {{ prefix }}_latch
XSWP OUTP GP NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.lsb_w }} l={{ switch.length }}{{ drawn("XSWP") }}
XSWN OUTN GN NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.lsb_w }} l={{ switch.length }}{{ drawn("XSWN") }}
* gate loads
XLP NB GP NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.load_w }} l={{ switch.length }}{{ drawn("XLP") }}
XLN NB GN NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.load_w }} l={{ switch.length }}{{ drawn("XLN") }}
.ends {{ prefix }}_swlatch_lsb
