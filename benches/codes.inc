* ----------------------------------------------------------------------------
* codes.inc    bank code and gain-step drivers for benches
* ----------------------------------------------------------------------------
* The node sel picks the setting: 0 V gives A's codes, 1 V gives B's and 2 V
* gives C's with GAIN_LOW high. Each pin follows it, so a sel edge of 1 ns
* gives code edges of 1 ns.
.include $ROOT/ip/codes.spice
.func weight_a() {max(0, 1 - v(sel))}
.func weight_b() {max(0, 1 - abs(v(sel) - 1))}
.func weight_c() {max(0, v(sel) - 1)}
Bc5  c5  0  V={vdd}*({ca5}*weight_a() + {cb5}*weight_b() + {cc5}*weight_c())
Bc4  c4  0  V={vdd}*({ca4}*weight_a() + {cb4}*weight_b() + {cc4}*weight_c())
Bc3  c3  0  V={vdd}*({ca3}*weight_a() + {cb3}*weight_b() + {cc3}*weight_c())
Bc2  c2  0  V={vdd}*({ca2}*weight_a() + {cb2}*weight_b() + {cc2}*weight_c())
Bc1  c1  0  V={vdd}*({ca1}*weight_a() + {cb1}*weight_b() + {cc1}*weight_c())
Bc0  c0  0  V={vdd}*({ca0}*weight_a() + {cb0}*weight_b() + {cc0}*weight_c())
Br4  r4  0  V={vdd}*({ra4}*weight_a() + {rb4}*weight_b() + {rc4}*weight_c())
Br3  r3  0  V={vdd}*({ra3}*weight_a() + {rb3}*weight_b() + {rc3}*weight_c())
Br2  r2  0  V={vdd}*({ra2}*weight_a() + {rb2}*weight_b() + {rc2}*weight_c())
Br1  r1  0  V={vdd}*({ra1}*weight_a() + {rb1}*weight_b() + {rc1}*weight_c())
Br0  r0  0  V={vdd}*({ra0}*weight_a() + {rb0}*weight_b() + {rc0}*weight_c())
Bgl  gain_low  0  V={vdd}*weight_c()
