chain_noise: noise figure estimate of the receive top from the LNA's and the mixer's noise
* ----------------------------------------------------------------------------
* chain_noise.sp    chain noise estimate, each setting
* ----------------------------------------------------------------------------
* The LNA's noise factor F_L comes from .noise at the setting's RF with the
* mixer as its load, and the mixer's held noise factor F_H from a second,
* separate mixer against a 100 ohm source at the setting's IF. With A the
* LNA's gain from the antenna EMF to the mixer's pins, the estimate is
* 10 log(F_L + (F_H - 1) * 2 / A^2) + 3.92 dB + 3.01 dB, the same allowance
* for switching and the image as the mixer's own estimate.
.include $ROOT/benches/rx.inc
.include $ROOT/benches/codes.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0
Bkel   kelvin  0  V=temper+273.15

* receive top: 50 ohm antenna, quad held switched
Vrf    rfs  0  dc 0 ac 1
Rsrc   rfs  rfin  50
Rlop   lop  0  50
Rlon   lon  0  50
Bhp    xdut.xmixer.log_p  0  V=v(xdut.xmixer.vb_lo)+0.45
Bhn    xdut.xmixer.log_n  0  V=v(xdut.xmixer.vb_lo)-0.45

* mixer alone: 100 ohm differential source, quad held switched
Xmix   vdd 0 mrfp mrfn mlop mlon mifp mifn c5 c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 gain_low elkhorn_mixer
Cmifp  mifp  0  1p
Cmifn  mifn  0  1p
Vmrf   mrfa  0  dc 0 ac 1
Rmrfp  mrfa  mrfp  50
Rmrfn  0     mrfn  50
Rmlop  mlop  0  50
Rmlon  mlon  0  50
Bmhp   xmix.log_p  0  V=v(xmix.vb_lo)+0.45
Bmhn   xmix.log_n  0  V=v(xmix.vb_lo)-0.45

* KLU breaks .noise
.option sparse

.control
op
let kt4r_lna = 4*1.380649e-23*v(kelvin)*50
let kt4r_mixer = 4*1.380649e-23*v(kelvin)*100

* A: RF 2.2 GHz, IF 200 MHz
ac lin 1 2.2g 2.2g
let emf = abs(v(xdut.rfp) - v(xdut.rfn))
set emf_a = "$&emf"
noise v(xdut.rfp,xdut.rfn) vrf lin 1 2.2g 2.2g
noise v(mifp,mifn) vmrf lin 1 200meg 200meg

* B: RF 2.15 GHz, IF 150 MHz
alter vsel dc = 1
ac lin 1 2.15g 2.15g
let emf = abs(v(xdut.rfp) - v(xdut.rfn))
set emf_b = "$&emf"
noise v(xdut.rfp,xdut.rfn) vrf lin 1 2.15g 2.15g
noise v(mifp,mifn) vmrf lin 1 150meg 150meg

* C: RF 2.25 GHz, IF 250 MHz
alter vsel dc = 2
ac lin 1 2.25g 2.25g
let emf = abs(v(xdut.rfp) - v(xdut.rfn))
set emf_c = "$&emf"
noise v(xdut.rfp,xdut.rfn) vrf lin 1 2.25g 2.25g
noise v(mifp,mifn) vmrf lin 1 250meg 250meg

setplot op1
let f_lna_a = noise1.inoise_spectrum^2/kt4r_lna
let f_lna_b = noise3.inoise_spectrum^2/kt4r_lna
let f_lna_c = noise5.inoise_spectrum^2/kt4r_lna
let f_mixer_a = noise2.inoise_spectrum^2/kt4r_mixer
let f_mixer_b = noise4.inoise_spectrum^2/kt4r_mixer
let f_mixer_c = noise6.inoise_spectrum^2/kt4r_mixer
let emf_gain_a = $emf_a
let emf_gain_b = $emf_b
let emf_gain_c = $emf_c
let nf_lna_a_db = 10*log10(f_lna_a)
let nf_lna_b_db = 10*log10(f_lna_b)
let nf_lna_c_db = 10*log10(f_lna_c)
let nf_held_a = 10*log10(f_mixer_a)
let nf_held_b = 10*log10(f_mixer_b)
let nf_held_c = 10*log10(f_mixer_c)
let nf_a_db = 10*log10(f_lna_a + (f_mixer_a - 1)*2/emf_gain_a^2) + 3.92 + 3.01
let nf_b_db = 10*log10(f_lna_b + (f_mixer_b - 1)*2/emf_gain_b^2) + 3.92 + 3.01
let nf_c_db = 10*log10(f_lna_c + (f_mixer_c - 1)*2/emf_gain_c^2) + 3.92 + 3.01
print f_lna_a f_lna_b f_lna_c nf_lna_a_db nf_lna_b_db nf_lna_c_db
print nf_held_a nf_held_b nf_held_c emf_gain_a emf_gain_b emf_gain_c
print nf_a_db nf_b_db nf_c_db
.endc
