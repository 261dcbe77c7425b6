gm: transconductor G in A and C, input transfer and headroom, quad held switched
* ----------------------------------------------------------------------------
* gm.sp    transconductor G and headroom, quad held
* ----------------------------------------------------------------------------
* The tank nodes are held at the supply by the sense sources vsp and vsn, so
* their currents are the quad's drain currents with no tank in the way.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/codes.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

Xdut   vdd 0 rfp rfn lop lon ifp ifn outp outn log_p log_n vb_lo rfg_p rfg_n
+      c5 c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 gain_low   elkhorn_macro
Cifp   ifp  0  1p
Cifn   ifn  0  1p

* quad held switched, tank nodes held
Rlop   lop  0  50
Rlon   lon  0  50
Bhp    log_p  0  V=v(vb_lo)+0.45
Bhn    log_n  0  V=v(vb_lo)-0.45
Vsp    vdd  outp  0
Vsn    vdd  outn  0

* RF: 100 ohm differential source
Vrf    rfa  0  dc 0 ac 1
Vrfb   rfb  0  0
Rrfp   rfa  rfp  50
Rrfn   rfb  rfn  50

.control
save vsp#branch vsn#branch v(rfg_p) v(rfg_n) v(rfp) v(rfn) v(rfa) v(rfb)

* G at the RF tones of A and B, then of C with its segment open
ac lin 5 2.125g 2.225g
write gm_ac.raw vsp#branch vsn#branch v(rfg_p) v(rfg_n) v(rfp) v(rfn) v(rfa) v(rfb)
alter vsel dc = 2
ac lin 5 2.2g 2.3g
write gm_ac_c.raw vsp#branch vsn#branch v(rfg_p) v(rfg_n) v(rfp) v(rfn) v(rfa) v(rfb)
alter vsel dc = 0

* headroom: G at 2.2 GHz as both tank nodes are pulled below the supply
set appendwrite
foreach drop 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  alter vsp dc = $drop
  alter vsn dc = $drop
  ac lin 1 2.2g 2.2g
  write gm_headroom.raw vsp#branch vsn#branch v(rfg_p) v(rfg_n)
end
.endc
.end
