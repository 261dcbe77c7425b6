ac: IF response with the quad held switched, settings A, B and C
* ----------------------------------------------------------------------------
* ac.sp    held IF response, settings A, B and C
* ----------------------------------------------------------------------------
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/held.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

* RF: 100 ohm differential source
Vrf    rfa  0  dc 0 ac 1
Rrfp   rfa  rfp  50
Rrfn   0    rfn  50

* 1 MHz steps up to 1 GHz, so that a C bank that holds far less than its code
* asks for (the bank's bit-order fault puts setting C at 458 MHz, 87 MHz wide,
* at tt) still keeps its peak and both -3 dB edges inside the sweep
.control
save v(ifp) v(ifn) v(rfp) v(rfn)
ac lin 951 50meg 1000meg
write ac_a.raw v(ifp) v(ifn) v(rfp) v(rfn)
alter vsel dc = 1
ac lin 951 50meg 1000meg
write ac_b.raw v(ifp) v(ifn) v(rfp) v(rfn)
alter vsel dc = 2
ac lin 951 50meg 1000meg
write ac_c.raw v(ifp) v(ifn) v(rfp) v(rfn)
.endc
