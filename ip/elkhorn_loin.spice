* ----------------------------------------------------------------------------
* elkhorn_loin.spice    LO coupling and quad gate bias
* ----------------------------------------------------------------------------

.subckt elkhorn_loin LOP LON GP GN VB VSS
* coupling: 4 pF a side against about 0.6 pF of two quad gates, as four
* units because the kit's MIM generator draws at most 30 um a side
XCP1  LOP  GP   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCP2  LOP  GP   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCP3  LOP  GP   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCP4  LOP  GP   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCN1  LON  GN   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCN2  LON  GN   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCN3  LON  GN   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCN4  LON  GN   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2

* gate bias: 10 kohm, far above the gates' 2 GHz impedance
XRP   VB   GP   VSS  sky130_fd_pr__res_high_po  W=0.69 L=20.1
XRN   VB   GN   VSS  sky130_fd_pr__res_high_po  W=0.69 L=20.1
.ends elkhorn_loin
