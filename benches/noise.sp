noise: held noise figure, raised for switching and image (an estimate)
* ----------------------------------------------------------------------------
* noise.sp    held noise figure estimate
* ----------------------------------------------------------------------------
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/held.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0
Bkel   kelvin  0  V=temper+273.15

* RF: 100 ohm differential source
Vrf    rfa  0  dc 0 ac 1
Rrfp   rfa  rfp  50
Rrfn   0    rfn  50

* ngspice has no periodic noise analysis, so the held figure is raised by
* 10 log(pi^2/4) = 3.92 dB for switching and 3.01 dB for the image.
.option sparse

.control
op
let kt4r = 4*1.380649e-23*v(kelvin)*100
noise v(ifp,ifn) vrf lin 1 200meg 200meg
alter vsel dc = 1
noise v(ifp,ifn) vrf lin 1 150meg 150meg
alter vsel dc = 2
noise v(ifp,ifn) vrf lin 1 250meg 250meg
setplot op1
let nf_held_a = 10*log10(noise1.inoise_spectrum^2/kt4r)
let nf_held_b = 10*log10(noise2.inoise_spectrum^2/kt4r)
let nf_held_c = 10*log10(noise3.inoise_spectrum^2/kt4r)
let nf_a_db = nf_held_a + 3.92 + 3.01
let nf_b_db = nf_held_b + 3.92 + 3.01
let nf_c_db = nf_held_c + 3.92 + 3.01
print nf_held_a nf_held_b nf_held_c nf_a_db nf_b_db nf_c_db
.endc
