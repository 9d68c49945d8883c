* two inverters, the second pfet written with its drain on the supply
.subckt pair A Y DVDD VSS
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 M A DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 w=16.255 l=0.15
XP2 DVDD M Y DVDD sky130_fd_pr__pfet_01v8_lvt w=32.51 l=0.35
.ends pair
