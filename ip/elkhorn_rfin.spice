* ----------------------------------------------------------------------------
* elkhorn_rfin.spice    RF coupling and gate bias
* ----------------------------------------------------------------------------

.subckt elkhorn_rfin RFP RFN GP GN VB VSS
* coupling: 4 pF a side against about 0.3 pF of degenerated gate, as four
* units because the kit's MIM generator draws at most 30 um a side
XCP1  RFP  GP   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCP2  RFP  GP   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCP3  RFP  GP   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCP4  RFP  GP   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCN1  RFN  GN   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCN2  RFN  GN   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCN3  RFN  GN   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2
XCN4  RFN  GN   sky130_fd_pr__cap_mim_m3_1  W=22.2 L=22.2

* gate bias: 10 kohm, far above the gate's 2.2 GHz impedance
XRP   VB   GP   VSS  sky130_fd_pr__res_high_po  W=0.69 L=20.1
XRN   VB   GN   VSS  sky130_fd_pr__res_high_po  W=0.69 L=20.1
.ends elkhorn_rfin
