* ----------------------------------------------------------------------------
* elkhorn_lnacap.spice    LNA input capacitor, stacked MIM
* ----------------------------------------------------------------------------
* Each unit is a cap_mim_m3_1 with a cap_mim_m3_2 drawn over it. The met3
* bottom plate and the met5 top plate are joined on PAD, so the shared met4
* plate on NODE sees no substrate: the input node carries no plate of its
* own, and the pin side carries half the plate that 22 pF of single MIM would.

.subckt elkhorn_lnacap PAD NODE
* 7 stacked units, 22 pF, 3.3 ohm at 2.2 GHz
XCL1  NODE  PAD   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCU1  PAD   NODE  sky130_fd_pr__cap_mim_m3_2  W=28 L=28
XCL2  NODE  PAD   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCU2  PAD   NODE  sky130_fd_pr__cap_mim_m3_2  W=28 L=28
XCL3  NODE  PAD   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCU3  PAD   NODE  sky130_fd_pr__cap_mim_m3_2  W=28 L=28
XCL4  NODE  PAD   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCU4  PAD   NODE  sky130_fd_pr__cap_mim_m3_2  W=28 L=28
XCL5  NODE  PAD   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCU5  PAD   NODE  sky130_fd_pr__cap_mim_m3_2  W=28 L=28
XCL6  NODE  PAD   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCU6  PAD   NODE  sky130_fd_pr__cap_mim_m3_2  W=28 L=28
XCL7  NODE  PAD   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCU7  PAD   NODE  sky130_fd_pr__cap_mim_m3_2  W=28 L=28
.ends elkhorn_lnacap
