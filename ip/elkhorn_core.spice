* ----------------------------------------------------------------------------
* elkhorn_core.spice    mixer core with estimated wire loads
* ----------------------------------------------------------------------------

.subckt elkhorn_core VDD VSS OUTP OUTN RFGP RFGN LOGP LOGN VB_RF VB_LO NB
+ C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0
Xtail  VDD VSS tail VB_RF VB_LO NB                   elkhorn_tail
Xgm    dp dn RFGP RFGN tail VSS                      elkhorn_gm
Xquad  OUTP OUTN LOGP LOGN dp dn VSS                 elkhorn_quad
Xbleed VDD VSS dp dn NB                              elkhorn_bleed
Xcbp   VDD VSS cbp C5 C4 C3 C2 C1 C0                 elkhorn_cbank
Xcbn   VDD VSS cbn C5 C4 C3 C2 C1 C0                 elkhorn_cbank
Xrbp   VDD VSS OUTP R4 R3 R2 R1 R0                   elkhorn_rbank
Xrbn   VDD VSS OUTN R4 R3 R2 R1 R0                   elkhorn_rbank

* ----------------------------------------------------------------------------
* estimated wire loads, until the core is drawn
* ----------------------------------------------------------------------------
* Each ohm in series with the switched capacitance widens bandwidth A by
* about 3 MHz, so the C-bank straps carry their 0.2 ohm budget here.
Rwcp   OUTP  cbp   0.2
Rwcn   OUTN  cbn   0.2
Cwop   OUTP  VSS   80f
Cwon   OUTN  VSS   80f
Cwdp   dp    VSS   40f
Cwdn   dn    VSS   40f
Cwt    tail  VSS   40f
Cwlp   LOGP  VSS   30f
Cwln   LOGN  VSS   30f
Cwrp   RFGP  VSS   30f
Cwrn   RFGN  VSS   30f
.ends elkhorn_core
