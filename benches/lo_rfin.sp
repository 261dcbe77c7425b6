lo_rfin: LO power at the RFIN pin with the LO alone, setting A
* ----------------------------------------------------------------------------
* lo_rfin.sp    LO leaking back to the antenna port
* ----------------------------------------------------------------------------
.include $ROOT/benches/rx.inc
.include $ROOT/benches/codes.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

* LO: 0 dBm available from 100 ohm differential
.param lo_hz = 2.0e9
.param lo_half = 0.4472
Vlop   loa  0  dc 0 sin(0 {lo_half} {lo_hz})
Vlon   lob  0  dc 0 sin(0 {-lo_half} {lo_hz})
Rlop   loa  lop  50
Rlon   lob  lon  50

* antenna: its 50 ohm with no EMF
Rsrc   rfin  0  50

* The LO is 2.0 GHz in all three settings, so setting A alone is run. The
* leak at RFIN sits near -140 dBm with nominal devices, and a 20 ps step
* reads it about 5 dB high, so the step is held at 10 ps.
.control
save v(rfin) v(lop) v(lon)
tran 10p 200n 0 10p
write lo_rfin.raw v(rfin) v(lop) v(lon)
.endc
