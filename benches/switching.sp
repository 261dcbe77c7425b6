switching: conversion transconductance and third-order term in A and C, LO running, tank nodes held
* ----------------------------------------------------------------------------
* switching.sp    conversion transconductance and third order, tank nodes held
* ----------------------------------------------------------------------------
* The tank nodes are held at the supply by the sense sources vsp and vsn, so
* the IF current that the quad delivers is measured with no tank in the way.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/sources.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

Xdut   vdd 0 rfp rfn lop lon ifp ifn outp outn log_p log_n vb_lo rfg_p rfg_n
+      c5 c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 gain_low   elkhorn_macro
Cifp   ifp  0  1p
Cifn   ifn  0  1p
Vsp    vdd  outp  0
Vsn    vdd  outn  0

* RF: the five conversion tones at -40 dBm available, 8.94 mV peak open
* circuit each, then two tones at -25 and -19 dBm each (25.1 and 50.2 mV peak
* per half); v(two) selects the pair. v(band) = 1 moves every tone up by
* 75 MHz for setting C.
.param tone_half = 4.472m
Vtwo   two  0  0
Vband  band 0  0
Vlevel level 0  pwl(0 25.15m 80n 25.15m 80.1n 50.18m 160n 50.18m)
.func rf(hz) {sin(2*pi*(hz+75e6*v(band))*time)}
.func five() {rf(2.125e9)+rf(2.15e9)+rf(2.175e9)+rf(2.2e9)+rf(2.225e9)}
Brfa   rfa  0  V=(1-v(two))*{tone_half}*five() + v(two)*v(level)*(rf(2.175e9)+rf(2.2e9))
Brfb   rfb  0  V=-(1-v(two))*{tone_half}*five() - v(two)*v(level)*(rf(2.175e9)+rf(2.2e9))

* The two-tone runs keep a 10 ps step, because their IM3 moves by up to
* 0.08 dB at 15 ps. The five-tone runs take 20 ps.
.control
save vsp#branch vsn#branch v(rfp) v(rfn) v(rfg_p) v(rfg_n)
tran 20p 120n 0 20p
write switching.raw vsp#branch vsn#branch v(rfp) v(rfn)
alter vtwo dc = 1
tran 10p 160n 0 10p
write switching_two.raw vsp#branch vsn#branch v(rfg_p) v(rfg_n)
alter vsel dc = 2
alter vband dc = 1
alter vtwo dc = 0
tran 20p 120n 0 20p
write switching_c.raw vsp#branch vsn#branch v(rfp) v(rfn)
alter vtwo dc = 1
tran 10p 160n 0 10p
write switching_two_c.raw vsp#branch vsn#branch v(rfg_p) v(rfg_n)
.endc
.end
