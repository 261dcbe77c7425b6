boost_loop: loop gain of the LNA's gm boost, receive top at rest
* ----------------------------------------------------------------------------
* boost_loop.sp    LNA gm-boost loop gain
* ----------------------------------------------------------------------------
* Run by the boost command bench (python3 -m elkhorn.boost) on a copy of the
* LNA's netlist whose boost capacitor ends on d2c_loop, with a 1 V AC source
* from d2c_loop to the cascode source d2c. The cascode source is driven from
* about 1/gm of the cascode, far below the capacitor's own impedance, so the
* break leaves the loop's loading as it is.
.include $ROOT/benches/rx.inc
.include $ROOT/benches/codes.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

* antenna and LO pins terminated, quad held switched
Rsrc   rfin  0  50
Rlop   lop  0  50
Rlon   lon  0  50
Bhp    xdut.xmixer.log_p  0  V=v(xdut.xmixer.vb_lo)+0.45
Bhn    xdut.xmixer.log_n  0  V=v(xdut.xmixer.vb_lo)-0.45

.control
op
ac dec 40 1k 40g
let loop_gain = -v(xdut.xlna.d2c)/v(xdut.xlna.d2c_loop)
write boost_loop.raw loop_gain
.endc
