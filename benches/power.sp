power: supply power of the mixer and of the receive top with the LO running, settings A, B and C
* ----------------------------------------------------------------------------
* power.sp    mixer and receive-top supply power, LO running
* ----------------------------------------------------------------------------
.include $ROOT/benches/rx.inc
.include $ROOT/benches/codes.inc
Vdd    vdd  0  {vdd}
Vsel   sel  0  0

* LO: 0 dBm available from 100 ohm differential; antenna: 50 ohm
Vlop   loa  0  dc 0 sin(0 0.4472 2.0e9)
Vlon   lob  0  dc 0 sin(0 -0.4472 2.0e9)
Rlop   loa  lop  50
Rlon   lob  lon  50
Rsrc   rfin 0  50

* The mixer's figure (vdd) is the one the specification's row reads; the
* LNA runs from vlna, and the receive top's figure is their sum.

.control
save i(vdd) v(vdd) i(vlna) v(vdd_lna)
tran 40p 80n 0 40p
let supply_mw = -i(vdd)*v(vdd)*1000
let lna_supply_ma = -i(vlna)*1000
let rx_mw = supply_mw - i(vlna)*v(vdd_lna)*1000
meas tran power_a_mw avg supply_mw from=40n to=80n
meas tran lna_a_ma avg lna_supply_ma from=40n to=80n
meas tran rx_a_mw avg rx_mw from=40n to=80n
alter vsel dc = 1
tran 40p 80n 0 40p
let supply_mw = -i(vdd)*v(vdd)*1000
let lna_supply_ma = -i(vlna)*1000
let rx_mw = supply_mw - i(vlna)*v(vdd_lna)*1000
meas tran power_b_mw avg supply_mw from=40n to=80n
meas tran lna_b_ma avg lna_supply_ma from=40n to=80n
meas tran rx_b_mw avg rx_mw from=40n to=80n
alter vsel dc = 2
tran 40p 80n 0 40p
let supply_mw = -i(vdd)*v(vdd)*1000
let lna_supply_ma = -i(vlna)*1000
let rx_mw = supply_mw - i(vlna)*v(vdd_lna)*1000
meas tran power_c_mw avg supply_mw from=40n to=80n
meas tran lna_c_ma avg lna_supply_ma from=40n to=80n
meas tran rx_c_mw avg rx_mw from=40n to=80n
let power_mw = tran1.power_a_mw
if tran2.power_b_mw > power_mw
  let power_mw = tran2.power_b_mw
end
if power_c_mw > power_mw
  let power_mw = power_c_mw
end
let lna_ma = tran1.lna_a_ma
if tran2.lna_b_ma > lna_ma
  let lna_ma = tran2.lna_b_ma
end
if lna_c_ma > lna_ma
  let lna_ma = lna_c_ma
end
let rx_power_mw = tran1.rx_a_mw
if tran2.rx_b_mw > rx_power_mw
  let rx_power_mw = tran2.rx_b_mw
end
if rx_c_mw > rx_power_mw
  let rx_power_mw = rx_c_mw
end
print power_mw lna_ma rx_power_mw
.endc
