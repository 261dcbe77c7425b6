* ----------------------------------------------------------------------------
* elkhorn_gm.spice    degenerated RF transconductor pair
* ----------------------------------------------------------------------------

.subckt elkhorn_gm DP DN INP INN TAIL VSS VDD GAIN_LOW
* input pair: gm about 75 mS at 6 mA a side
XM1   DP  INP  SP  VSS  sky130_fd_pr__nfet_01v8  W=300 L=0.15 nf=60  ad=87 as=87 pd=634.8 ps=634.8
XM2   DN  INN  SN  VSS  sky130_fd_pr__nfet_01v8  W=300 L=0.15 nf=60  ad=87 as=87 pd=634.8 ps=634.8

* degeneration, 10.4 ohm a side: ten 104 ohm legs, head-dominated
XRP1  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP2  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP3  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP4  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP5  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP6  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP7  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP8  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP9  SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP10 SP  MP    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN1  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN2  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN3  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN4  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN5  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN6  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN7  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN8  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN9  SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN10 SN  MN    VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55

* gain step segment: ten more legs a side, 2.4 to 2.9 dB less G when open
XRP11 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP12 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP13 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP14 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP15 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP16 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP17 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP18 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP19 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRP20 MP  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN11 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN12 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN13 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN14 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN15 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN16 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN17 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN18 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN19 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55
XRN20 MN  TAIL  VSS  sky130_fd_pr__res_high_po  W=5.73 L=0.55

* segment bypass, on in A and B. Each carries its side's DC current, so
* W=800 keeps Ron at 1.2 ohm at ss_cold and 1.7 ohm at ss_hot.
XMSP  MP  GATE  TAIL  VSS  sky130_fd_pr__nfet_01v8  W=800 L=0.15 nf=80  ad=232 as=232 pd=1646.4 ps=1646.4
XMSN  MN  GATE  TAIL  VSS  sky130_fd_pr__nfet_01v8  W=800 L=0.15 nf=80  ad=232 as=232 pd=1646.4 ps=1646.4

* bypass gate driver, about 1.5 pF of switch gate
XMIP  GATE  GAIN_LOW  VDD  VDD  sky130_fd_pr__pfet_01v8  W=4 L=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN  GATE  GAIN_LOW  VSS  VSS  sky130_fd_pr__nfet_01v8  W=2 L=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends elkhorn_gm
