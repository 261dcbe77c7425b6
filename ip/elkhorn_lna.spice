* ----------------------------------------------------------------------------
* elkhorn_lna.spice    inductorless noise-cancelling balun LNA
* ----------------------------------------------------------------------------

.subckt elkhorn_lna VDD VSS RFIN OUTP OUTN
Xbias VDD VSS vbcg vcas vbcs vb2 vbt               elkhorn_lnabias
Xcin  RFIN x                                       elkhorn_lnacap

* ----------------------------------------------------------------------------
* common-gate stage: match and noninverting output
* ----------------------------------------------------------------------------
* 1.1 mA, 21 times its replica. Its gate is driven in antiphase from the
* common-source cascode's source through XCB, which raises its effective
* transconductance about 1.7 times, so the match needs a narrow device and
* the input node stays light.
XM1   d1    g1    x     VSS  sky130_fd_pr__nfet_01v8   W=44  L=0.15 nf=11 ad=13.94 as=7.26  pd=58.97  ps=47.63
* 1 kohm: the boost's high-pass corner at 34 MHz keeps the loop's gain under
* unity where the input node is unterminated, below the RF
XRBG  vbcg  g1    VSS        sky130_fd_pr__res_high_po W=0.69 L=1.01
XCB1  g1    d2c   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCB2  g1    d2c   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCB3  g1    d2c   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
* 650 ohm: the first-stage pole sits near 2.1 GHz, level with the output's
XR1   VDD   d1    VSS        sky130_fd_pr__res_high_po W=1.41 L=1.61

* The sink is a plain 540 ohm: its noise is a resistor's (0.09 of the noise
* factor) and its 1.9 mS counts towards the match.
XRSINK x    VSS   VSS        sky130_fd_pr__res_high_po W=2.85 L=3.48

* ----------------------------------------------------------------------------
* common-source stage: noise cancelling and inverting output
* ----------------------------------------------------------------------------
* The gate is AC-coupled (4.7 pF against about 0.35 pF) and biased on its own,
* so the input node can sit low.
XCC1  x     g2    sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCC2  x     g2    sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCC3  x     g2    sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XRB2  vbcs  g2    VSS        sky130_fd_pr__res_high_po W=0.69 L=20.1
* 6.6 mA at tt from a replica of 1/106 its width: its noise is the largest
* part of the LNA's
XM2   d2c   g2    VSS   VSS  sky130_fd_pr__nfet_01v8   W=256 L=0.15 nf=64 ad=42.24 as=48.92 pd=277.12 ps=288.46
* Cascode: keeps the Miller capacitance off the input node. Its gate sits a
* replica's I R above its own Vgs, so XM2 keeps about 0.45 V of drain.
XM2C  d2    vcas  d2c   VSS  sky130_fd_pr__nfet_01v8   W=368 L=0.15 nf=92 ad=60.72 as=67.4  pd=398.36 ps=409.7
* 117 ohm: the common-source gain near the common-gate's, which the output
* pair's tail then balances
XR2   VDD   d2    VSS        sky130_fd_pr__res_high_po W=5.73 L=0.78

* ----------------------------------------------------------------------------
* output pair: equal time constants into the mixer
* ----------------------------------------------------------------------------
* 1.25 pF coupling against about 0.15 pF of gate
XC3P  d2    g3p   sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC3N  d1    g3n   sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XRB3P vb2   g3p   VSS        sky130_fd_pr__res_high_po W=0.69 L=20.1
XRB3N vb2   g3n   VSS        sky130_fd_pr__res_high_po W=0.69 L=20.1
* 1.8 mA a side at tt
XM3P  OUTP  g3p   t3p   VSS  sky130_fd_pr__nfet_01v8   W=96  L=0.15 nf=24 ad=15.84 as=22.52 pd=103.92 ps=115.26
XM3N  OUTN  g3n   t3n   VSS  sky130_fd_pr__nfet_01v8   W=96  L=0.15 nf=24 ad=15.84 as=22.52 pd=103.92 ps=115.26
* 43 ohm a side, three legs: linearises the pair, which no longer
* compresses first in the chain
XRSP1 t3p   t3    VSS        sky130_fd_pr__res_high_po W=5.73 L=0.99
XRSP2 t3p   t3    VSS        sky130_fd_pr__res_high_po W=5.73 L=0.99
XRSP3 t3p   t3    VSS        sky130_fd_pr__res_high_po W=5.73 L=0.99
XRSN1 t3n   t3    VSS        sky130_fd_pr__res_high_po W=5.73 L=0.99
XRSN2 t3n   t3    VSS        sky130_fd_pr__res_high_po W=5.73 L=0.99
XRSN3 t3n   t3    VSS        sky130_fd_pr__res_high_po W=5.73 L=0.99
* Tail current source: the pair rejects the first stage's common mode, so
* the common-source gain can be set for cancelling and the outputs still
* sit in opposition.
XMT   t3    vbt   VSS   VSS  sky130_fd_pr__nfet_01v8   W=48  L=0.5  nf=8  ad=7.92  as=17.94 pd=50.64  ps=65.98
* 167 ohm loads, a pole near 2 GHz with the mixer's 0.4 pF a side
XR3P  VDD   OUTP  VSS        sky130_fd_pr__res_high_po W=5.73 L=1.66
XR3N  VDD   OUTN  VSS        sky130_fd_pr__res_high_po W=5.73 L=1.66

* ----------------------------------------------------------------------------
* bias decoupling
* ----------------------------------------------------------------------------
* 1.6 pF each: the common-gate replica's node behind XRBG, and the cascode's
* gate, which still follows the cascode's source by about a third at 2.2 GHz
XCBV  vbcg  VSS   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
XCK   vcas  VSS   sky130_fd_pr__cap_mim_m3_1  W=28 L=28
.ends elkhorn_lna
