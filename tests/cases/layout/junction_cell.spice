* a pull-down of two fingers, a gate load on one net, and an inverter pair in a subcell
.subckt jcell A Y NB VSWL DVDD VSS
XI A M DVDD VSS jinner
XN1 Y M VSWL VSS sky130_fd_pr__nfet_01v8 w=4.04 l=0.15 ad=0.5858 as=1.1716 pd=4.62 ps=9.24
XLD NB Y NB DVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends jcell
