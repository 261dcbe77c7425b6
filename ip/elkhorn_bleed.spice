* ----------------------------------------------------------------------------
* elkhorn_bleed.spice    pmos bleed into the quad sources
* ----------------------------------------------------------------------------

.subckt elkhorn_bleed VDD VSS DP DN NB
* reference branch: half a tail unit, 0.3 mA at tt
XMNR  PBL  NB   VSS  VSS  sky130_fd_pr__nfet_01v8  W=40  L=1    nf=8   ad=11.6 as=11.6 pd=84.64  ps=84.64
* diode at a high overdrive, so the bleed's gm and noise stay low
XMPD  PBL  PBL  VDD  VDD  sky130_fd_pr__pfet_01v8  W=25  L=0.5  nf=5   ad=7.25 as=7.25 pd=52.9   ps=52.9

* bleeds: twelve times the diode, 60% of each side's current, so the quad
* carries 40% and loads the tank less while it switches. More bleed would
* leave too little quad current for the RF swing at ss_cold (p1db).
XMB1  DP   PBL  VDD  VDD  sky130_fd_pr__pfet_01v8  W=300 L=0.5  nf=60  ad=87.0 as=87.0 pd=634.8    ps=634.8
XMB2  DN   PBL  VDD  VDD  sky130_fd_pr__pfet_01v8  W=300 L=0.5  nf=60  ad=87.0 as=87.0 pd=634.8    ps=634.8
.ends elkhorn_bleed
