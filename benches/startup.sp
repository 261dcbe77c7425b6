elkhorn_macro start-up after a 20 us supply ramp from zero
* ----------------------------------------------------------------------------
* startup.sp    ramped macro current over its operating-point value
* ----------------------------------------------------------------------------
* The macro returns its tail, every bias branch and the IF buffer's sinks
* through VSS, and each of them is a mirror of the reference, so its ground
* current stands for the tail. The quad current comes in through the tank
* pins, which the bench ties to the supply through ammeters.

.include $ROOT/benches/macro.inc

* ----------------------------------------------------------------------------
* macro with its inputs terminated, codes low
* ----------------------------------------------------------------------------
.subckt startup_core VDD GROUND QUAD
Xmacro VDD GROUND rfp rfn lop lon ifp ifn tankp tankn logp logn vblo rfgp rfgn
+      0 0 0 0 0 0 0 0 0 0 0 0                      elkhorn_macro
Cifp   ifp  0  1p
Cifn   ifn  0  1p
Rrfp   rfp  0  50
Rrfn   rfn  0  50
Rlop   lop  0  50
Rlon   lon  0  50
Vtankp VDD  tankp  0
Vtankn VDD  tankn  0
Bquad  QUAD 0  V=i(Vtankp)+i(Vtankn)
.ends startup_core

* ----------------------------------------------------------------------------
* ramped copy and reference copy
* ----------------------------------------------------------------------------
* The reference holds the full supply from t = 0, so it runs from the
* transient's initial operating point. Its current is checked before use.
VSUP   VDD   0  dc 0 pwl(0 0 20u {vdd})
VGND   GRET  0  0
Xramp  VDD   GRET quad  startup_core
VREF   VDDR  0  dc {vdd}
VGNDR  GRETR 0  0
Xref   VDDR  GRETR quadr startup_core

.control
save i(vgnd) i(vgndr) v(quad) v(quadr) i(vsup)
tran 20n 40u

meas tran core_end avg i(vgnd) from=38u to=40u
meas tran core_ref avg i(vgndr) from=38u to=40u
meas tran core_ref_start avg i(vgndr) from=0.5u to=1u
meas tran quad_end avg v(quad) from=38u to=40u
meas tran quad_ref avg v(quadr) from=38u to=40u
meas tran supply_end avg i(vsup) from=38u to=40u

* a reference stuck near zero current gives no ratio
let running = core_ref gt 1m
let ratio = running * core_end / core_ref
let quad_ratio = running * quad_end / quad_ref
let core_ma = core_end * 1000
let core_ref_ma = core_ref * 1000
let quad_ma = quad_end * 1000
let ref_drift = core_ref / core_ref_start
let supply_ma = -supply_end * 1000

echo "tail_ratio = $&ratio"
echo "quad_ratio = $&quad_ratio"
echo "core_ma = $&core_ma"
echo "core_ref_ma = $&core_ref_ma"
echo "quad_ma = $&quad_ma"
echo "ref_drift = $&ref_drift"
echo "supply_ma = $&supply_ma"
.endc

.end
