* phases with one device name used twice
.subckt phases CLK VDD VSS Y
Xinv_n Y CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xinv_n Y CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends phases
