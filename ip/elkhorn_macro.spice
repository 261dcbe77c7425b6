* ----------------------------------------------------------------------------
* elkhorn_macro.spice    hard macro, drawn by layout/elkhorn_macro.tcl
* ----------------------------------------------------------------------------
* The tank nets OUTP and OUTN go out to the inductors. LOG_P, LOG_N, VB_LO,
* RFG_P and RFG_N are pins too, so benches can hold the quad gates and read
* the transconductor's gates on the extracted macro.

.subckt elkhorn_macro VDD VSS RFP RFN LOP LON IFP IFN OUTP OUTN
+ LOG_P LOG_N VB_LO RFG_P RFG_N C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW
Xrfin  RFP RFN RFG_P RFG_N vb_rf VSS                elkhorn_rfin
Xloin  LOP LON LOG_P LOG_N VB_LO VSS                elkhorn_loin
Xcore  VDD VSS OUTP OUTN RFG_P RFG_N LOG_P LOG_N vb_rf VB_LO nb
+      C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW    elkhorn_core
Xbuf   VDD VSS OUTP OUTN IFP IFN nb                 elkhorn_ifbuf
.ends elkhorn_macro
