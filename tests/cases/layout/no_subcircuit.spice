* devices with no subcircuit around them
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
