chain_p1db: receive-top compression staircase from the RFIN pin, settings A, B and C
* ----------------------------------------------------------------------------
* chain_p1db.sp    receive-top input compression staircase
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

* Staircase in dBm available from 50 ohm: -60 dBm for the small-signal gain
* until 110 ns, then eight 70 ns steps from -32 to -18 dBm, 2 dB apart. Each
* level changes over 1 ns; amp is the peak open-circuit voltage.
Vamp   amp  0  pwl(
+ 0n 0.6325m 109n 0.6325m 110n 15.8866m 179n 15.8866m 180n 20.0000m 249n 20.0000m
+ 250n 25.1785m 319n 25.1785m 320n 31.6979m 389n 31.6979m 390n 39.9052m 459n 39.9052m
+ 460n 50.2377m 529n 50.2377m 530n 63.2456m 599n 63.2456m 600n 79.6214m 669n 79.6214m)

* antenna: 2.2 GHz in A, 2.15 GHz in B, 2.25 GHz in C, set in GHz by v(rf_ghz)
Vrfghz rf_ghz 0  2.2
Brf    rfs  0  V=v(amp)*sin(2*pi*1e9*v(rf_ghz)*time)
Rsrc   rfs  rfin  50

* Each setting starts from its own operating point, because an off C-bank
* plate takes microseconds to return to mid-rail after a code change. The
* step is held to 15 ps, because the 1 dB point moves 0.06 dB at 20 ps.
.control
save v(ifp) v(ifn) v(rfin) v(xdut.rfp) v(xdut.rfn)
tran 15p 670n 0 15p
write chain_p1db_a.raw v(ifp) v(ifn) v(rfin) v(xdut.rfp) v(xdut.rfn)
alter vsel dc = 1
alter vrfghz dc = 2.15
tran 15p 670n 0 15p
write chain_p1db_b.raw v(ifp) v(ifn) v(rfin) v(xdut.rfp) v(xdut.rfn)
alter vsel dc = 2
alter vrfghz dc = 2.25
tran 15p 670n 0 15p
write chain_p1db_c.raw v(ifp) v(ifn) v(rfin) v(xdut.rfp) v(xdut.rfn)
.endc
