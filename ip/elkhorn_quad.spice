* ----------------------------------------------------------------------------
* elkhorn_quad.spice    LO switching quad
* ----------------------------------------------------------------------------

.subckt elkhorn_quad OUTP OUTN LOP LON DP DN VSS
* switches: L=0.18 for output resistance, so the quad loads the tank less at
* each LO crossing. With the bleed they carry 1.2 mA each at balance at tt.
XM3   OUTP  LOP  DP  VSS  sky130_fd_pr__nfet_01v8  W=200 L=0.18 nf=40  ad=58 as=58 pd=423.2 ps=423.2
XM4   OUTN  LON  DP  VSS  sky130_fd_pr__nfet_01v8  W=200 L=0.18 nf=40  ad=58 as=58 pd=423.2 ps=423.2
XM5   OUTP  LON  DN  VSS  sky130_fd_pr__nfet_01v8  W=200 L=0.18 nf=40  ad=58 as=58 pd=423.2 ps=423.2
XM6   OUTN  LOP  DN  VSS  sky130_fd_pr__nfet_01v8  W=200 L=0.18 nf=40  ad=58 as=58 pd=423.2 ps=423.2
.ends elkhorn_quad
