* a pfet whose gate is on its own rail
.subckt tie Y DVDD VSS
XP1 Y DVDD DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 Y VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tie
