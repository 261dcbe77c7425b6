* ----------------------------------------------------------------------------
* elkhorn_lnabias.spice    LNA constant-gm reference and bias replicas
* ----------------------------------------------------------------------------

.subckt elkhorn_lnabias VDD VSS VBCG VBS VBCS VB2

* ----------------------------------------------------------------------------
* beta-multiplier core
* ----------------------------------------------------------------------------
* 0.09 mA a branch at tt. MN1 runs at the common-gate device's inversion
* level (about 1.7 uA/um at L=1), so the gains follow the reference over
* temperature as well as over R.
XMP1  pg    pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=80   L=1    nf=16  ad=23.2   as=23.2   pd=169.28  ps=169.28
XMP2  nb    pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=80   L=1    nf=16  ad=23.2   as=23.2   pd=169.28  ps=169.28
XMN1  nb    nb    VSS   VSS  sky130_fd_pr__nfet_01v8   W=60   L=1    nf=12  ad=17.4   as=17.4   pd=126.96  ps=126.96
* four times MN1
XMN2  pg    nb    rs    VSS  sky130_fd_pr__nfet_01v8   W=240  L=1    nf=48  ad=69.6   as=69.6   pd=507.84  ps=507.84
* 690 ohm
XRS   rs    VSS   VSS        sky130_fd_pr__res_high_po W=2    L=3

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
* MS1 pulls PG down while NB is low, as in the mixer's tail reference.
XMS1  pg    su    VSS   VSS  sky130_fd_pr__nfet_01v8   W=1    L=0.5  nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
XMS2  su    nb    VSS   VSS  sky130_fd_pr__nfet_01v8   W=2    L=0.5  nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
XMS3  su    VSS   VDD   VDD  sky130_fd_pr__pfet_01v8   W=0.42 L=8    nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* sink gate: degenerated diode at one sixteenth of the sink
* ----------------------------------------------------------------------------
XMPS  VBS   pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=80   L=1    nf=16  ad=23.2   as=23.2   pd=169.28  ps=169.28
XMSD  VBS   VBS   sd    VSS  sky130_fd_pr__nfet_01v8   W=2    L=0.5  nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
* 3.4 kohm, sixteen times the sink's degeneration
XRSD  sd    VSS   VSS        sky130_fd_pr__res_high_po W=0.5  L=4

* ----------------------------------------------------------------------------
* common-gate gate: replica at one sixteenth, source on a resistor
* ----------------------------------------------------------------------------
* The replica's source sets the input node: about 0.53 V at tt, which
* scales as I times R, like the sink's degeneration drop beneath it.
XMPG  VBCG  pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=80   L=1    nf=16  ad=23.2   as=23.2   pd=169.28  ps=169.28
XM1R  VBCG  VBCG  xr    VSS  sky130_fd_pr__nfet_01v8   W=3.5  L=0.15 nf=1   ad=1.015  as=1.015  pd=7.58    ps=7.58
* 5.9 kohm
XRXR  xr    VSS   VSS        sky130_fd_pr__res_high_po W=1    L=17

* ----------------------------------------------------------------------------
* common-source gate: diode at 1/89 of the common-source device
* ----------------------------------------------------------------------------
XMPC  VBCS  pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=80   L=1    nf=16  ad=23.2   as=23.2   pd=169.28  ps=169.28
XM2R  VBCS  VBCS  VSS   VSS  sky130_fd_pr__nfet_01v8   W=2.7  L=0.15 nf=1   ad=0.783  as=0.783  pd=5.98    ps=5.98

* ----------------------------------------------------------------------------
* output-pair gates: diode at 1/15 of one side, source on the tail's replica
* ----------------------------------------------------------------------------
XMP3  VB2   pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=80   L=1    nf=16  ad=23.2   as=23.2   pd=169.28  ps=169.28
XM3R  VB2   VB2   tr    VSS  sky130_fd_pr__nfet_01v8   W=4.27 L=0.15 nf=1   ad=1.238  as=1.238  pd=9.12    ps=9.12
* 2.7 kohm
XRT3R tr    VSS   VSS        sky130_fd_pr__res_high_po W=1    L=7
.ends elkhorn_lnabias
