* ----------------------------------------------------------------------------
* elkhorn_rx.spice    receive top: LNA ahead of the mixer
* ----------------------------------------------------------------------------
* The LNA has its own supply pin, VDD_LNA, so its current can be read apart
* from the mixer's.

.subckt elkhorn_rx VDD VSS RFIN LOP LON IFP IFN
+ C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW VDD_LNA
Xlna   VDD_LNA VSS RFIN rfp rfn                     elkhorn_lna
Xmixer VDD VSS rfp rfn LOP LON IFP IFN
+      C5 C4 C3 C2 C1 C0 R4 R3 R2 R1 R0 GAIN_LOW    elkhorn_mixer
.ends elkhorn_rx
