iso: LO-to-IF leakage with the LO alone, settings A, B and C
* ----------------------------------------------------------------------------
* iso.sp    LO-to-IF leakage, LO alone
* ----------------------------------------------------------------------------
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/sources.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

* RF source off, its 100 ohm still there
Vrfa   rfa  0  0
Vrfb   rfb  0  0

* Each setting starts from its own operating point, because an off C-bank
* plate takes microseconds to return to mid-rail after a code change.
.control
save v(ifp) v(ifn) v(lop) v(lon)
tran 20p 80n 0 20p
write iso_a.raw v(ifp) v(ifn) v(lop) v(lon)
alter vsel dc = 1
tran 20p 80n 0 20p
write iso_b.raw v(ifp) v(ifn) v(lop) v(lon)
alter vsel dc = 2
tran 20p 80n 0 20p
write iso_c.raw v(ifp) v(ifn) v(lop) v(lon)
.endc
