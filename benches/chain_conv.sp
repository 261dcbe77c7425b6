chain_conv: conversion gain of the receive top from the RFIN pin, settings A, B and C
* ----------------------------------------------------------------------------
* chain_conv.sp    receive-top conversion gain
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

* antenna: one tone at -50 dBm available from 50 ohm (2 mV peak EMF), at
* 2.2 GHz in A, 2.15 GHz in B and 2.25 GHz in C, set in GHz by v(rf_ghz)
Vrfghz rf_ghz 0  2.2
Brf    rfs  0  V=2m*sin(2*pi*1e9*v(rf_ghz)*time)
Rsrc   rfs  rfin  50

* Each setting starts from its own operating point, because an off C-bank
* plate takes microseconds to return to mid-rail after a code change.
.control
save v(ifp) v(ifn) v(rfin) v(xdut.rfp) v(xdut.rfn)
tran 20p 120n 0 20p
write chain_conv_a.raw v(ifp) v(ifn) v(rfin) v(xdut.rfp) v(xdut.rfn)
alter vsel dc = 1
alter vrfghz dc = 2.15
tran 20p 120n 0 20p
write chain_conv_b.raw v(ifp) v(ifn) v(rfin) v(xdut.rfp) v(xdut.rfn)
alter vsel dc = 2
alter vrfghz dc = 2.25
tran 20p 120n 0 20p
write chain_conv_c.raw v(ifp) v(ifn) v(rfin) v(xdut.rfp) v(xdut.rfn)
.endc
