tank_lift: tank-node current as both tank nodes are lifted over the supply, settings A, B and C
* ----------------------------------------------------------------------------
* tank_lift.sp    tank loading over the supply, quad held
* ----------------------------------------------------------------------------
* The sense sources vsp and vsn hold both tank nodes at the supply plus
* v(lift). Over the supply the off R-bank pfets begin to conduct through their
* units, which the small-signal tank leaves out.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/codes.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

Xdut   vdd 0 rfp rfn lop lon ifp ifn outp outn log_p log_n vb_lo rfg_p rfg_n
+      c5 c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 gain_low   elkhorn_macro
Cifp   ifp  0  1p
Cifn   ifn  0  1p

* quad held switched, RF and LO pins terminated
Rrfp   rfp  0  50
Rrfn   rfn  0  50
Rlop   lop  0  50
Rlon   lon  0  50
Bhp    log_p  0  V=v(vb_lo)+0.45
Bhn    log_n  0  V=v(vb_lo)-0.45

* tank nodes lifted
Vlift  top  vdd  0
Vsp    top  outp  0
Vsn    top  outn  0

.control
save vsp#branch vsn#branch
dc vlift 0 0.8 0.01
write tank_lift_a.raw vsp#branch vsn#branch
alter vsel dc = 1
dc vlift 0 0.8 0.01
write tank_lift_b.raw vsp#branch vsn#branch
alter vsel dc = 2
dc vlift 0 0.8 0.01
write tank_lift_c.raw vsp#branch vsn#branch
.endc
.end
