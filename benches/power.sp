power: supply power with the LO running, settings A, B and C
* ----------------------------------------------------------------------------
* power.sp    supply power with the LO running
* ----------------------------------------------------------------------------
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/sources.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0
Vrfa   rfa  0  0
Vrfb   rfb  0  0

.control
save i(vdd) v(vdd)
tran 10p 80n 0 10p
let supply_mw = -i(vdd)*v(vdd)*1000
meas tran power_a_mw avg supply_mw from=40n to=80n
alter vsel dc = 1
tran 10p 80n 0 10p
let supply_mw = -i(vdd)*v(vdd)*1000
meas tran power_b_mw avg supply_mw from=40n to=80n
alter vsel dc = 2
tran 10p 80n 0 10p
let supply_mw = -i(vdd)*v(vdd)*1000
meas tran power_c_mw avg supply_mw from=40n to=80n
let power_mw = tran1.power_a_mw
if tran2.power_b_mw > power_mw
  let power_mw = tran2.power_b_mw
end
if power_c_mw > power_mw
  let power_mw = power_c_mw
end
print power_mw
.endc
