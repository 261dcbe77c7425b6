* ----------------------------------------------------------------------------
* mixer.inc    the analog top with its supply and IF loads
* ----------------------------------------------------------------------------
.include $ROOT/benches/macro.inc
.include $ROOT/ip/elkhorn_ind.spice
.include $ROOT/ip/elkhorn_mixer.spice
Xdut   vdd 0 rfp rfn lop lon ifp ifn c5 c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 gain_low elkhorn_mixer

* next stage: 1 pF a side
Cifp   ifp  0  1p
Cifn   ifn  0  1p
