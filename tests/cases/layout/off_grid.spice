* a width off the 5 nm grid
.subckt pair A Y DVDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.422 l=0.15
.ends pair
