* jcell in Magic's extracted form: one device per finger, nets in pieces, the subcell's inner node as xi_mid
.subckt jcell A Y NB VSWL DVDD VSS
X0 Y__t1 m__a_1_2t0 VSWL__t2 VSS__t3 sky130_fd_pr__nfet_01v8 ad=0.2929 pd=2.31 as=0.5858 ps=4.62 w=2.02 l=0.15
X1 VSWL__t4 m__a_1_2t1 Y__t5 VSS sky130_fd_pr__nfet_01v8 ad=0.5858 pd=4.62 as=0.2929 ps=2.31 w=2.02 l=0.15
X2 NB__t1 Y NB__t2 DVDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.35
X3 xi_mid__t0 A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 DVDD A xi_mid DVDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X5 m xi_mid__t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
R0 Y__t1 Y__t5 12.5
R1 xi_mid__t0 xi_mid 20
C0 Y VSS 1.2f
.ends jcell
