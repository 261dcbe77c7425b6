* ----------------------------------------------------------------------------
* elkhorn_mixer.spice    analog top of elkhorn-downmix
* ----------------------------------------------------------------------------
* The quad gate nets log_p and log_n and the tank nets outp and outn stay at
* this level, so benches can hold or probe them after the core is extracted.

.subckt elkhorn_mixer VDD VSS RFP RFN LOP LON IFP IFN
+ C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW
Xrfin  RFP RFN rfg_p rfg_n vb_rf VSS                elkhorn_rfin
Xloin  LOP LON log_p log_n vb_lo VSS                elkhorn_loin
Xcore  VDD VSS outp outn rfg_p rfg_n log_p log_n vb_rf vb_lo nb
+      C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW    elkhorn_core
Xlp    VDD outp VSS                                 elkhorn_ind
Xln    VDD outn VSS                                 elkhorn_ind
Xbuf   VDD VSS outp outn IFP IFN nb                 elkhorn_ifbuf
.ends elkhorn_mixer
