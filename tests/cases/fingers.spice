* Fingers for the merge tests
.subckt sa_core A B G VDD VSS
X0 A G N1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.15
X1 N1 G A VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.2 ps=2.4 w=1 l=0.15
X2 A G N1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=2 l=0.15
X3 B G
+ VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X4 B G VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X5 N2 VSS N2 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X6 N2 VSS N2 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X7 A B sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C0 A VSS 1.5f
C1 A B 0.2f
.ends
