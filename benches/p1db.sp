p1db: input compression staircase, settings A, B and C
* ----------------------------------------------------------------------------
* p1db.sp    input compression staircase
* ----------------------------------------------------------------------------
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/sources.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

* Staircase: -40 dBm for the small-signal gain until 110 ns, then eight 70 ns
* steps from -15 to -8 dBm. Each level changes over 1 ns; amp is each
* half's peak open-circuit voltage.
Vamp   amp  0  pwl(
+ 0n 4.472m 109n 4.472m 110n 79.527m 179n 79.527m 180n 89.231m 249n 89.231m
+ 250n 100.119m 319n 100.119m 320n 112.335m 389n 112.335m 390n 126.042m 459n 126.042m
+ 460n 141.421m 529n 141.421m 530n 158.677m 599n 158.677m 600n 178.039m 669n 178.039m)

* RF: 2.2 GHz in A, 2.15 GHz in B, 2.25 GHz in C, set in GHz by v(rf_ghz)
Vrfghz rf_ghz 0  2.2
Brfa   rfa  0  V=v(amp)*sin(2*pi*1e9*v(rf_ghz)*time)
Brfb   rfb  0  V=-v(amp)*sin(2*pi*1e9*v(rf_ghz)*time)

* Each setting starts from its own operating point, because an off C-bank
* plate takes microseconds to return to mid-rail after a code change. The
* step is held to 15 ps, because the 1 dB point moves 0.08 dB at 20 ps.
.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(xdut.outp) v(xdut.outn)
tran 15p 670n 0 15p
write p1db_a.raw v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(xdut.outp) v(xdut.outn)
alter vsel dc = 1
alter vrfghz dc = 2.15
tran 15p 670n 0 15p
write p1db_b.raw v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(xdut.outp) v(xdut.outn)
alter vsel dc = 2
alter vrfghz dc = 2.25
tran 15p 670n 0 15p
write p1db_c.raw v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(xdut.outp) v(xdut.outn)
.endc
