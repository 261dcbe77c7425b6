tank_lo: tank impedance at the IF tones with the LO running, settings A, B and C
* ----------------------------------------------------------------------------
* tank_lo.sp    tank impedance with the quad switching
* ----------------------------------------------------------------------------
* RF pins terminated, LO running. A differential test current of eight IF tones
* (20 uA each) is driven into the tank, so the switching quad loads it as it
* does in conversion.
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/sources.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0
Vrfa   rfa  0  0
Vrfb   rfb  0  0

Btest  xdut.outn  xdut.outp  I=20u*(sin(2*pi*125e6*time)+sin(2*pi*150e6*time)+sin(2*pi*175e6*time)+sin(2*pi*200e6*time)
+      +sin(2*pi*225e6*time)+sin(2*pi*250e6*time)+sin(2*pi*275e6*time)+sin(2*pi*300e6*time))

* Each setting starts from its own operating point, as in conv.
.control
save v(xdut.outp) v(xdut.outn)
tran 40p 120n 0 40p
write tank_lo_a.raw v(xdut.outp) v(xdut.outn)
alter vsel dc = 1
tran 40p 120n 0 40p
write tank_lo_b.raw v(xdut.outp) v(xdut.outn)
alter vsel dc = 2
tran 40p 120n 0 40p
write tank_lo_c.raw v(xdut.outp) v(xdut.outn)
.endc
.end
