* ----------------------------------------------------------------------------
* elkhorn_ifbuf.spice    source-follower IF buffer
* ----------------------------------------------------------------------------

.subckt elkhorn_ifbuf VDD VSS INP INN OUTP OUTN NB
* followers: 1.9 mA, about 60 ohm out with body effect, pole above 2 GHz at
* 1 pF and the drawn output wiring
XFP   VDD  INP  OUTP  VSS  sky130_fd_pr__nfet_01v8  W=60 L=0.15 nf=12  ad=17.4 as=17.4 pd=126.96 ps=126.96
XFN   VDD  INN  OUTN  VSS  sky130_fd_pr__nfet_01v8  W=60 L=0.15 nf=12  ad=17.4 as=17.4 pd=126.96 ps=126.96

* sinks: six 40/1 tail units from NB, 1.9 mA each at tt
XSP   OUTP NB   VSS   VSS  sky130_fd_pr__nfet_01v8  W=240 L=1 nf=48  ad=69.6 as=69.6 pd=507.84 ps=507.84
XSN   OUTN NB   VSS   VSS  sky130_fd_pr__nfet_01v8  W=240 L=1 nf=48  ad=69.6 as=69.6 pd=507.84 ps=507.84
.ends elkhorn_ifbuf
