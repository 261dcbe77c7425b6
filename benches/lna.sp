lna: LNA match, gain, balance, headroom and noise figure, mixer as its load
* ----------------------------------------------------------------------------
* lna.sp    LNA small-signal figures into the mixer, quad held
* ----------------------------------------------------------------------------
.include $ROOT/benches/rx.inc
.include $ROOT/benches/codes.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0
Bkel   kelvin  0  V=temper+273.15

* antenna: 50 ohm, EMF of 1 V
Vrf    rfs  0  dc 0 ac 1
Rsrc   rfs  rfin  50

* A copy of the LNA's input capacitor, on its own, so that its impedance can
* be taken out of the admittance at RFIN.
Vcin   cina  0  dc 0 ac 1
Xcin   cina  0  elkhorn_lnacap

* quad held switched, LO pins terminated
Rlop   lop  0  50
Rlon   lon  0  50
Bhp    xdut.xmixer.log_p  0  V=v(xdut.xmixer.vb_lo)+0.45
Bhn    xdut.xmixer.log_n  0  V=v(xdut.xmixer.vb_lo)-0.45

* KLU breaks .noise
.option sparse

.control
save all
op
let vdsat = @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_v = v(xdut.xlna.d1) - v(xdut.xlna.x) - vdsat
let current_ma = -i(vlna)*1000
let kt4r = 4*1.380649e-23*v(kelvin)*50
echo "headroom_v = $&headroom_v"
echo "current_ma = $&current_ma"

* match, gain from the RFIN pin and balance at 2.15, 2.2 and 2.25 GHz
ac lin 3 2.15g 2.25g
let s11 = db(2*v(rfin) - 1)
let gain = db((v(xdut.rfp) - v(xdut.rfn))/v(rfin))
let ratio = v(xdut.rfp)/v(xdut.rfn)
let imbalance = abs(db(ratio))
let skew = abs(180 - abs(180/pi*ph(ratio)))
let s11_db = vecmax(s11)
let gain_db = vecmin(gain)
let balance_db = vecmax(imbalance)
let balance_deg = vecmax(skew)
let gain_b_db = gain[0]
let gain_a_db = gain[1]
let gain_c_db = gain[2]
let emf = abs(v(xdut.rfp) - v(xdut.rfn))
let emf_gain_b = emf[0]
let emf_gain_a = emf[1]
let emf_gain_c = emf[2]
echo "s11_db = $&s11_db"
echo "gain_db = $&gain_db"
echo "gain_a_db = $&gain_a_db"
echo "gain_b_db = $&gain_b_db"
echo "gain_c_db = $&gain_c_db"
echo "emf_gain_a = $&emf_gain_a"
echo "emf_gain_b = $&emf_gain_b"
echo "emf_gain_c = $&emf_gain_c"
echo "balance_db = $&balance_db"
echo "balance_deg = $&balance_deg"

* input node at 2.2 GHz: the admittance at RFIN less the input capacitor's
* series impedance, so it holds the devices, plates and routes behind the pin
let input_y = (1 - v(rfin))/(50*v(rfin))
let node_y = 1/(1/input_y - v(cina)/(-i(vcin)))
let node_g_ms = 1000*real(node_y[1])
let node_c_pf = 1e12*imag(node_y[1])/(2*pi*real(frequency[1]))
echo "node_g_ms = $&node_g_ms"
echo "node_c_pf = $&node_c_pf"

* noise factor at each setting's RF, the mixer in that setting as the load;
* the summary point keeps every generator's output noise for the split
noise v(xdut.rfp,xdut.rfn) vrf lin 1 2.2g 2.2g 1
write lna_noise_a.raw
alter vsel dc = 1
noise v(xdut.rfp,xdut.rfn) vrf lin 1 2.15g 2.15g 1
write lna_noise_b.raw
alter vsel dc = 2
noise v(xdut.rfp,xdut.rfn) vrf lin 1 2.25g 2.25g 1
write lna_noise_c.raw
setplot op1
let f_a = noise1.inoise_spectrum^2/kt4r
let f_b = noise2.inoise_spectrum^2/kt4r
let f_c = noise3.inoise_spectrum^2/kt4r
let nf_a_db = 10*log10(f_a)
let nf_b_db = 10*log10(f_b)
let nf_c_db = 10*log10(f_c)
let nf_db = nf_a_db
if nf_b_db > nf_db
  let nf_db = nf_b_db
end
if nf_c_db > nf_db
  let nf_db = nf_c_db
end
echo "f_a = $&f_a"
echo "f_b = $&f_b"
echo "f_c = $&f_c"
echo "nf_a_db = $&nf_a_db"
echo "nf_b_db = $&nf_b_db"
echo "nf_c_db = $&nf_c_db"
echo "nf_db = $&nf_db"
.endc
