* ----------------------------------------------------------------------------
* elkhorn_gm.spice    degenerated RF transconductor pair
* ----------------------------------------------------------------------------

.subckt elkhorn_gm DP DN INP INN TAIL VSS
* input pair: gm about 75 mS at 6 mA a side
XM1   DP  INP  SP  VSS  sky130_fd_pr__nfet_01v8  W=300 L=0.15 nf=60  ad=87 as=87 pd=634.8 ps=634.8
XM2   DN  INN  SN  VSS  sky130_fd_pr__nfet_01v8  W=300 L=0.15 nf=60  ad=87 as=87 pd=634.8 ps=634.8

* degeneration, 10.4 ohm a side: ten 104 ohm legs, head-dominated
XRP1  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP2  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP3  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP4  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP5  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP6  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP7  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP8  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP9  SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP10 SP  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN1  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN2  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN3  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN4  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN5  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN6  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN7  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN8  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN9  SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN10 SN  TAIL VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
.ends elkhorn_gm
