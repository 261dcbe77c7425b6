ifbuf: IF buffer gain into 1 pF, driven from the tank, quad held
* ----------------------------------------------------------------------------
* ifbuf.sp    IF buffer gain and bandwidth into 1 pF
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

.control
save v(ifp) v(ifn) v(xdut.outp) v(xdut.outn)
ac lin 5 125meg 225meg
write ifbuf_a.raw v(ifp) v(ifn) v(xdut.outp) v(xdut.outn)
ac dec 20 100meg 20g
write ifbuf_wide.raw v(ifp) v(ifn) v(xdut.outp) v(xdut.outn)
alter vsel dc = 1
ac lin 5 125meg 225meg
write ifbuf_b.raw v(ifp) v(ifn) v(xdut.outp) v(xdut.outn)
alter vsel dc = 2
ac lin 5 200meg 300meg
write ifbuf_c.raw v(ifp) v(ifn) v(xdut.outp) v(xdut.outn)
.endc
.end
