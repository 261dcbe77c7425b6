* ----------------------------------------------------------------------------
* elkhorn_mixer.spice    analog top of elkhorn-downmix
* ----------------------------------------------------------------------------
* The drawn macro and the two tank inductors. The quad gate nets, the LO
* bias, the transconductor's gates and the tank nets stay at this level, so
* benches can hold or probe them on the extracted macro.

.subckt elkhorn_mixer VDD VSS RFP RFN LOP LON IFP IFN
+ C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW
Xmacro VDD VSS RFP RFN LOP LON IFP IFN outp outn log_p log_n vb_lo rfg_p rfg_n
+      C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW    elkhorn_macro
Xlp    VDD outp VSS                                 elkhorn_ind
Xln    VDD outn VSS                                 elkhorn_ind
.ends elkhorn_mixer
