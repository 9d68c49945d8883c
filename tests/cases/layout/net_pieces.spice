* two nets in pieces: C3 from three gates, 500 ohm between the second and third; CK, 1 kOhm
.subckt pieces C3 CK DVDD VSS
X1 CK C3__t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 CK C3__t2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 CK__a C3__t3 DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
R1 C3__t1 C3__n 100
R2 C3__n C3__t2 200
R3 C3__n C3__t3 600
R4 C3__t3 C3__n 600
R5 CK CK__a 1k
C1 C3__n VSS 1e-15
.ends pieces
