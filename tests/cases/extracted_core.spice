* elkhorn_core, extracted by Magic
.subckt elkhorn_core VDD VSS OUTP OUTN
X0 OUTP g dp VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.18
X1 dp g OUTP VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=0.18
X2 OUTP g dp VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.18
X3 OUTP xcbp_bottom5 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X4 OUTN xcbn_bottom5 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X5 VSS xcbp_gate5 xcbp_bottom5 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=6.3 l=0.15
X6 xcbn_bottom5 xcbn_gate5 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=6.3 l=0.15
C0 OUTP VSS 1.5f
.ends elkhorn_core
