* ----------------------------------------------------------------------------
* elkhorn_lna.spice    inductorless noise-cancelling balun LNA
* ----------------------------------------------------------------------------

.subckt elkhorn_lna VDD VSS RFIN OUTP OUTN
Xbias VDD VSS vbcg vbs vbcs vb2                    elkhorn_lnabias

* ----------------------------------------------------------------------------
* input coupling
* ----------------------------------------------------------------------------
* 25 pF, 2.9 ohm at 2.2 GHz, as sixteen units because the kit's MIM generator
* draws at most 30 um a side. The series reactance costs about 1 dB of S11.
XCI1  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI2  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI3  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI4  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI5  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI6  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI7  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI8  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI9  RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI10 RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI11 RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI12 RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI13 RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI14 RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI15 RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCI16 RFIN  x     sky130_fd_pr__cap_mim_m3_1  W=28 L=28

* ----------------------------------------------------------------------------
* common-gate stage: match and noninverting output
* ----------------------------------------------------------------------------
* 1.3 mA, gm + gmb of 15.5 mS at tt, which with the sink and the common-source
* gate puts the input's real part at 50 ohm
XM1   d1    vbcg  x     VSS  sky130_fd_pr__nfet_01v8   W=56    L=0.15 nf=14  ad=16.24   as=16.24   pd=118.496  ps=118.496
* 400 ohm
XR1   VDD   d1    VSS        sky130_fd_pr__res_high_po W=4    L=3.7

* Sink: a long device over a 210 ohm degeneration, so its noise is close to
* that resistor's (F about 0.2) while the current follows the reference. A
* 255 ohm one took 0.06 dB off the chain's noise estimate but lowered the
* input node's headroom and 0.46 dB of chain gain at ss_hot.
XMS   x     vbsf  xs    VSS  sky130_fd_pr__nfet_01v8   W=32    L=0.5  nf=4   ad=9.28    as=9.28    pd=67.712   ps=67.712
XRSD  xs    VSS   VSS        sky130_fd_pr__res_high_po W=8    L=4
* gate filter, 10 kohm and 0.8 pF, keeps the bias branch's noise off the sink
XRF   vbs   vbsf  VSS        sky130_fd_pr__res_high_po W=0.69 L=20.1
XCF   vbsf  VSS   sky130_fd_pr__cap_mim_m3_1  W=20 L=20
* gate decoupling, 4.7 pF, shared with the cascode
XCB1  vbcg  VSS   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCB2  vbcg  VSS   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCB3  vbcg  VSS   sky130_fd_pr__cap_mim_m3_1  W=28 L=28

* ----------------------------------------------------------------------------
* common-source stage: noise cancelling and inverting output
* ----------------------------------------------------------------------------
* The gate is AC-coupled (6.3 pF against about 0.4 pF) and biased on its own,
* so the input node can sit low for the common-gate device's headroom.
XCC1  x     g2    sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCC2  x     g2    sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCC3  x     g2    sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCC4  x     g2    sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XRB2  vbcs  g2    VSS        sky130_fd_pr__res_high_po W=0.69 L=20.1
* 7.2 mA, gm of 67 mS at tt: its noise is the largest part of the LNA's
XM2   d2c   g2    VSS   VSS  sky130_fd_pr__nfet_01v8   W=240   L=0.15 nf=60  ad=69.6    as=69.6    pd=507.84   ps=507.84
* cascode: keeps the Miller capacitance off the input node and holds M2's
* drain near its replica's, so its current does not follow VDD
XM2C  d2    vbcg  d2c   VSS  sky130_fd_pr__nfet_01v8   W=400   L=0.15 nf=100 ad=116.0   as=116.0   pd=846.4    ps=846.4
* 119 ohm: gm2 R2 near gm1 R1 for cancellation, set for balance at 2.2 GHz
XR2   VDD   d2    VSS        sky130_fd_pr__res_high_po W=8    L=1.65

* ----------------------------------------------------------------------------
* output pair: equal time constants into the mixer
* ----------------------------------------------------------------------------
* 3.2 pF coupling against about 0.1 pF of gate
XC3P  d2    g3p   sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC3N  d1    g3n   sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XRB3P vb2   g3p   VSS        sky130_fd_pr__res_high_po W=0.69 L=20.1
XRB3N vb2   g3n   VSS        sky130_fd_pr__res_high_po W=0.69 L=20.1
* 1.2 mA a side, gm 14.6 mS at tt. Without degeneration a W of 96 sat near
* weak inversion and compressed first in the chain (0.62 dB at -28 dBm, tt),
* and its gm rose 44% from tt to ff_cold with the current up only 9%.
XM3P  OUTP  g3p   t3p   VSS  sky130_fd_pr__nfet_01v8   W=64    L=0.15 nf=16  ad=18.56   as=18.56   pd=135.424  ps=135.424
XM3N  OUTN  g3n   t3n   VSS  sky130_fd_pr__nfet_01v8   W=64    L=0.15 nf=16  ad=18.56   as=18.56   pd=135.424  ps=135.424
* 20 ohm a side, gm Rs of 0.31 at tt and 0.43 at ff_cold: linearises the pair
* and cuts its gm's rise at ff_cold to 29%, where the chain compresses first
XRSP  t3p   t3    VSS        sky130_fd_pr__res_high_po W=32   L=0.75
XRSN  t3n   t3    VSS        sky130_fd_pr__res_high_po W=32   L=0.75
* 100 ohm tail, shared: its common-mode feedback evens out the first stage's
* imbalance over the corners
XRT3  t3    VSS   VSS        sky130_fd_pr__res_high_po W=8    L=1.23
* 178 ohm loads, a pole near 1.7 GHz with the mixer's 0.47 pF a side
XR3P  VDD   OUTP  VSS        sky130_fd_pr__res_high_po W=4    L=0.92
XR3N  VDD   OUTN  VSS        sky130_fd_pr__res_high_po W=4    L=0.92
.ends elkhorn_lna
