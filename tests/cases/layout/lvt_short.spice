* an lvt pfet one grid step under its shortest length
.subckt sw OUTP GP NB AVDD
XSWP OUTP GP NB AVDD sky130_fd_pr__pfet_01v8_lvt w=4.98 l=0.345
.ends sw
