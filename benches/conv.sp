conv: transient conversion gain, five tones, settings A, B and C
* ----------------------------------------------------------------------------
* conv.sp    transient conversion gain, five tones
* ----------------------------------------------------------------------------
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/sources.inc
Vdd    vdd  0  {vdd}

Vsel   sel  0  0

* RF: five tones at -40 dBm available, 8.94 mV peak open circuit each, from
* 2.125 GHz for A and B; v(band) = 1 moves them up by 75 MHz for C
Vband  band 0  0
.param tone_half = 4.472m
.func tones() {sin(2*pi*(2.125e9+75e6*v(band))*time)+sin(2*pi*(2.15e9+75e6*v(band))*time)
+ +sin(2*pi*(2.175e9+75e6*v(band))*time)+sin(2*pi*(2.2e9+75e6*v(band))*time)+sin(2*pi*(2.225e9+75e6*v(band))*time)}
Brfa   rfa  0  V={tone_half}*tones()
Brfb   rfb  0  V=-{tone_half}*tones()

* Each setting starts from its own operating point, because an off C-bank
* plate takes microseconds to return to mid-rail after a code change.
.control
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 20p 120n 0 20p
write conv_a.raw v(ifp) v(ifn) v(rfp) v(rfn)
alter vsel dc = 1
tran 20p 120n 0 20p
write conv_b.raw v(ifp) v(ifn) v(rfp) v(rfn)
alter vsel dc = 2
alter vband dc = 1
tran 20p 120n 0 20p
write conv_c.raw v(ifp) v(ifn) v(rfp) v(rfn)
.endc
