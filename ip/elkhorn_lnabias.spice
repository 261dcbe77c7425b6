* ----------------------------------------------------------------------------
* elkhorn_lnabias.spice    LNA constant-gm reference and bias replicas
* ----------------------------------------------------------------------------

.subckt elkhorn_lnabias VDD VSS VBCG VCAS VBCS VB2 VBT

* ----------------------------------------------------------------------------
* beta-multiplier core
* ----------------------------------------------------------------------------
* 56 uA a branch at tt. MN1's W/L puts it at the RF devices' inversion
* level (about 4 uA per square), so their gm follows 1/R as the reference's
* does over process and temperature.
XMP1  pg    pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=40   L=1    nf=8   ad=6.6    as=14.95  pd=42.64  ps=55.98
XMP2  nb    pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=40   L=1    nf=8   ad=6.6    as=14.95  pd=42.64  ps=55.98
XMN1  nb    nb    VSS   VSS  sky130_fd_pr__nfet_01v8   W=13   L=1    nf=3   ad=2.145  as=9.382  pd=13.99  ps=26.0
* four times MN1
XMN2  pg    nb    rs    VSS  sky130_fd_pr__nfet_01v8   W=52   L=1    nf=12  ad=8.58   as=15.82  pd=55.96  ps=67.97
* 1.5 kohm
XRS   rs    VSS   VSS        sky130_fd_pr__res_high_po W=1.41 L=5.31

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
* MS1 pulls PG down while NB is low, as in the mixer's tail reference.
XMS1  pg    su    VSS   VSS  sky130_fd_pr__nfet_01v8   W=1    L=0.5  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS2  su    nb    VSS   VSS  sky130_fd_pr__nfet_01v8   W=2    L=0.5  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMS3  su    VSS   VDD   VDD  sky130_fd_pr__pfet_01v8   W=0.42 L=8    nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* common-gate gate: replica at 1/21, source on 21 sink units in series
* ----------------------------------------------------------------------------
* The replica's source sits at I R, as the input node does over the sink,
* so the common-gate device runs 21 times the branch current whatever R is.
XMPG  VBCG  pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=40   L=1    nf=8   ad=6.6    as=14.95  pd=42.64  ps=55.98
XM1R  VBCG  VBCG  xr1   VSS  sky130_fd_pr__nfet_01v8   W=2.1  L=0.15 nf=1   ad=0.609  as=0.609  pd=4.78   ps=4.78
XRX1  xr1   xr2   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX2  xr2   xr3   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX3  xr3   xr4   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX4  xr4   xr5   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX5  xr5   xr6   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX6  xr6   xr7   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX7  xr7   xr8   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX8  xr8   xr9   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX9  xr9   xr10  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX10 xr10  xr11  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX11 xr11  xr12  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX12 xr12  xr13  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX13 xr13  xr14  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX14 xr14  xr15  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX15 xr15  xr16  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX16 xr16  xr17  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX17 xr17  xr18  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX18 xr18  xr19  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX19 xr19  xr20  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX20 xr20  xr21  VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48
XRX21 xr21  VSS   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48

* ----------------------------------------------------------------------------
* cascode gate: cascode replica 0.45 V over a resistor
* ----------------------------------------------------------------------------
XMPK  VCAS  pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=40   L=1    nf=8   ad=6.6    as=14.95  pd=42.64  ps=55.98
XM2K  VCAS  VCAS  ck    VSS  sky130_fd_pr__nfet_01v8   W=3.46 L=0.15 nf=1   ad=1.003  as=1.003  pd=7.50   ps=7.50
* 8 kohm
XRK   ck    VSS   VSS        sky130_fd_pr__res_high_po W=0.69 L=15.95

* ----------------------------------------------------------------------------
* common-source gate: self-cascoded replica at 1/106
* ----------------------------------------------------------------------------
* The replica's cascode shares the common-source cascode's gate, so its lower
* device sits at the common-source device's drain voltage.
XMPC  VBCS  pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=40   L=1    nf=8   ad=6.6    as=14.95  pd=42.64  ps=55.98
XM2CR VBCS  VCAS  cr    VSS  sky130_fd_pr__nfet_01v8   W=3.46 L=0.15 nf=1   ad=1.003  as=1.003  pd=7.50   ps=7.50
XM2R  cr    VBCS  VSS   VSS  sky130_fd_pr__nfet_01v8   W=2.41 L=0.15 nf=1   ad=0.699  as=0.699  pd=5.40   ps=5.40

* ----------------------------------------------------------------------------
* output pair: gate replica at 1/31 over the tail's replica
* ----------------------------------------------------------------------------
XMP3  VB2   pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=40   L=1    nf=8   ad=6.6    as=14.95  pd=42.64  ps=55.98
XM3R  VB2   VB2   tr    VSS  sky130_fd_pr__nfet_01v8   W=3.13 L=0.15 nf=1   ad=0.908  as=0.908  pd=6.84   ps=6.84
* 1.32 kohm, 31 times one side's 43 ohm
XRT3R tr    trt   VSS        sky130_fd_pr__res_high_po W=0.69 L=1.69
XMTR  trt   VBT   VSS   VSS  sky130_fd_pr__nfet_01v8   W=0.78 L=0.5  nf=1   ad=0.226  as=0.226  pd=2.14   ps=2.14

* ----------------------------------------------------------------------------
* tail gate: diode at 1/62 of the tail
* ----------------------------------------------------------------------------
XMPT  VBT   pg    VDD   VDD  sky130_fd_pr__pfet_01v8   W=40   L=1    nf=8   ad=6.6    as=14.95  pd=42.64  ps=55.98
XMTD  VBT   VBT   VSS   VSS  sky130_fd_pr__nfet_01v8   W=0.78 L=0.5  nf=1   ad=0.226  as=0.226  pd=2.14   ps=2.14
.ends elkhorn_lnabias
