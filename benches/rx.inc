* ----------------------------------------------------------------------------
* rx.inc    the receive top with its supplies and IF loads
* ----------------------------------------------------------------------------
* The LNA runs from its own source, vlna, so its current reads apart from the
* mixer's. The mixer-level nets keep their names under xdut.xmixer. The
* LNA's reference, elkhorn_lnabias, comes with the elkhorn_lna cell.
.include $ROOT/benches/macro.inc
.include $ROOT/ip/elkhorn_ind.spice
.include $ROOT/ip/elkhorn_mixer.spice
.include $ROOT/ip/elkhorn_lna.spice
.include $ROOT/ip/elkhorn_rx.spice
.include $ROOT/benches/lna_wires.inc
Xdut   vdd 0 rfin lop lon ifp ifn c5 c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 gain_low vdd_lna elkhorn_rx
Vlna   vdd_lna  0  {vdd}

* next stage: 1 pF a side
Cifp   ifp  0  1p
Cifn   ifn  0  1p
