* ----------------------------------------------------------------------------
* elkhorn_core.spice    mixer core, drawn by layout/elkhorn_core.tcl
* ----------------------------------------------------------------------------

.subckt elkhorn_core VDD VSS OUTP OUTN RFGP RFGN LOGP LOGN VB_RF VB_LO NB
+ C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW
Xtail  VDD VSS tail VB_RF VB_LO NB                   elkhorn_tail
Xgm    dp dn RFGP RFGN tail VSS VDD GAIN_LOW         elkhorn_gm
Xquad  OUTP OUTN LOGP LOGN dp dn VSS                 elkhorn_quad
Xbleed VDD VSS dp dn NB                              elkhorn_bleed
Xcbp   VDD VSS OUTP C5 C4 C3 C2 C1 C0                 elkhorn_cbank
Xcbn   VDD VSS OUTN C5 C4 C3 C2 C1 C0                 elkhorn_cbank
Xrbp   VDD VSS OUTP R4 R3 R2 R1 R0                   elkhorn_rbank
Xrbn   VDD VSS OUTN R4 R3 R2 R1 R0                   elkhorn_rbank

.ends elkhorn_core
