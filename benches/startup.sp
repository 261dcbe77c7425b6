elkhorn_rx start-up after a 20 us supply ramp from zero, macro and LNA
* ----------------------------------------------------------------------------
* startup.sp    ramped receive-top currents over their operating-point values
* ----------------------------------------------------------------------------
* The macro returns its tail, every bias branch and the IF buffer's sinks
* through VSS, and each of them is a mirror of the reference, so its ground
* current stands for the tail. The quad current comes in through the tank
* pins, which the bench ties to the supply through ammeters. The LNA runs
* from its own supply, ramped with the macro's, and returns through the same
* VSS, so its supply current is taken out of the ground current.

.include $ROOT/benches/macro.inc
.include $ROOT/ip/elkhorn_lna.spice

* ----------------------------------------------------------------------------
* LNA and macro with their inputs terminated, codes low
* ----------------------------------------------------------------------------
.subckt startup_core VDD GROUND QUAD VDDL
Xmacro VDD GROUND rfp rfn lop lon ifp ifn tankp tankn logp logn vblo rfgp rfgn
+      0 0 0 0 0 0 0 0 0 0 0 0                      elkhorn_macro
Cifp   ifp  0  1p
Cifn   ifn  0  1p
Xlna   VDDL GROUND rfin rfp rfn                     elkhorn_lna
Rrfin  rfin 0  50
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
VSUPL  VDDL  0  dc 0 pwl(0 0 20u {vdd})
VGND   GRET  0  0
Xramp  VDD   GRET quad  VDDL  startup_core
VREF   VDDR  0  dc {vdd}
VREFL  VDDLR 0  dc {vdd}
VGNDR  GRETR 0  0
Xref   VDDR  GRETR quadr VDDLR startup_core

.control
save i(vgnd) i(vgndr) v(quad) v(quadr) i(vsup) i(vsupl) i(vrefl)
tran 20n 40u

let mixer_ground = i(vgnd) + i(vsupl)
let mixer_ground_ref = i(vgndr) + i(vrefl)
meas tran core_end avg mixer_ground from=38u to=40u
meas tran core_ref avg mixer_ground_ref from=38u to=40u
meas tran core_ref_start avg mixer_ground_ref from=0.5u to=1u
meas tran lna_end avg i(vsupl) from=38u to=40u
meas tran lna_ref avg i(vrefl) from=38u to=40u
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
let lna_running = lna_ref lt -1m
let lna_ratio = lna_running * lna_end / lna_ref
let lna_ma = -lna_end * 1000
let lna_ref_ma = -lna_ref * 1000

echo "tail_ratio = $&ratio"
echo "quad_ratio = $&quad_ratio"
echo "core_ma = $&core_ma"
echo "core_ref_ma = $&core_ref_ma"
echo "quad_ma = $&quad_ma"
echo "ref_drift = $&ref_drift"
echo "supply_ma = $&supply_ma"
echo "lna_ratio = $&lna_ratio"
echo "lna_ma = $&lna_ma"
echo "lna_ref_ma = $&lna_ref_ma"
.endc

.end
