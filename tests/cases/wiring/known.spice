* two inverters with their wiring, in the form that Magic's extraction writes
.subckt pair A Y Z VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X1 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X2 Z Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X3 Z Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X4 Y VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 A Y 1.5e-16
Cw1 Y VSS 2.0e-15
Cw2 Y Z 0.5f
C3 VSS Y 1e-16
Cw4 Z VDD 3e-16
.ends pair
