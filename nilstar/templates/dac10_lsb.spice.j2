* {{ header }}
* LSB cell: one unit on the common node NB under the LSB switch pair
.subckt {{ prefix }}_lsb AVDD VBP VBC GP GN OUTP OUTN
XU AVDD VBP VBC NB {{ prefix }}_unit
XSWP OUTP GP NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.lsb_w }} l={{ switch.length }}
XSWN OUTN GN NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.lsb_w }} l={{ switch.length }}
* gate loads on the common node, making up the MSB switch's gate area on GP and GN
XLP NB GP NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.load_w }} l={{ switch.length }}
XLN NB GN NB AVDD sky130_fd_pr__pfet_01v8_lvt w={{ switch.load_w }} l={{ switch.length }}
.ends {{ prefix }}_lsb
