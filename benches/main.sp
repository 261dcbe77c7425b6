main: whole IP with its control logic, supply ramp, settings A, B and C
* ----------------------------------------------------------------------------
* main.sp    whole IP with its control logic
* ----------------------------------------------------------------------------
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/sources.inc
.include $ROOT/ip/elkhorn_ctrl_cosim.spice
Xctrl  vdd 0 clk rst_n set1 set0 setting_error c5 c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 gain_low elkhorn_ctrl

* Supply ramps from zero over 500 ns and reset is released at 1 us, because
* the reference starts up to 200 ns after the ramp at ss_cold.
Vdd    vdd    0  pwl(0 0 500n {vdd})
Vrst   rst_n  0  pwl(0 0 1000n 0 1001n {vdd})
Vclk   clk    0  pulse(0 {vdd} 5n 1n 1n 9n 20n)

* SETTING: A (0) from reset, B (1) from 1.3 us, C (2) from 1.6 us, where
* both bits change on the same edge
Vset1  set1   0  pwl(0 0 1600n 0 1601n {vdd})
Vset0  set0   0  pwl(0 0 1300n 0 1301n {vdd} 1600n {vdd} 1601n 0)

* RF: the A, B and C tones at -40 dBm available each
.param tone_half = 4.472m
Brfa   rfa  0  V={tone_half}*(sin(2*pi*2.2e9*time)+sin(2*pi*2.15e9*time)+sin(2*pi*2.25e9*time))
Brfb   rfb  0  V=-{tone_half}*(sin(2*pi*2.2e9*time)+sin(2*pi*2.15e9*time)+sin(2*pi*2.25e9*time))

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(r4) v(r3) v(r2) v(r1) v(r0) v(gain_low) v(setting_error)
tran 20p 1860n 0 20p
write main.raw v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(r4) v(r3) v(r2) v(r1) v(r0) v(gain_low) v(setting_error)
.endc
