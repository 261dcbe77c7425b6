elkhorn_cbank bank capacitance, Ron*C and off-plate swing
* ----------------------------------------------------------------------------
* cbank.sp    bank capacitance, Ron*C and off-plate swing
* ----------------------------------------------------------------------------

.csparam vdd_cs = {vdd}

* ----------------------------------------------------------------------------
* supply, tank node and codes
* ----------------------------------------------------------------------------
Vsupply  VDD    0    {vdd}
Lbias    VDD    OUT  1m
Vdrive   drive  0    dc {vdd} ac 1 sin({vdd} 0.45 200meg)
Rseries  drive  OUT  10m

* Every code bit steps from 0 to vdd at 20 ns in the transient.
Vc5      C5     0    dc 0 pwl(0 0 20n 0 20.2n {vdd})
Vc4      C4     0    dc 0 pwl(0 0 20n 0 20.2n {vdd})
Vc3      C3     0    dc 0 pwl(0 0 20n 0 20.2n {vdd})
Vc2      C2     0    dc 0 pwl(0 0 20n 0 20.2n {vdd})
Vc1      C1     0    dc 0 pwl(0 0 20n 0 20.2n {vdd})
Vc0      C0     0    dc 0 pwl(0 0 20n 0 20.2n {vdd})

Xbank VDD 0 OUT C5 C4 C3 C2 C1 C0 elkhorn_cbank

.control
let omega = 2*pi*200e6
let inductor = 1e-3
let high = vdd_cs
let rest = vector(6)
let recovery = 0

* ----------------------------------------------------------------------------
* admittance at 200 MHz
* ----------------------------------------------------------------------------
* Eight AC runs: code 0, each bit alone, then code 63.
* The bias inductor is removed from the measured admittance.
let c_code = vector(8)
let ronc_code = vector(8)
let ronc_bit = vector(6)
let step = 0
while step < 8
  let bit = 0
  while bit < 6
    if (step = 7) | (step = bit + 1)
      alter vc$&bit dc = $&high
    else
      alter vc$&bit dc = 0
    end
    let bit = bit + 1
  end

  ac lin 1 200e6 200e6
  let admittance = -i(vdrive)/v(out) - 1/(j(omega*inductor))
  let impedance = 1/admittance
  let c_code[step] = imag(admittance)/omega
  let ronc_code[step] = -real(impedance)/(omega*imag(impedance))

  * The bit's own switch: Re(Z)*C from the plate voltages, independent of C.
  if (step > 0) & (step < 7)
    let index = step - 1
    let plate = v(xbank.bottom$&index)
    let ronc_bit[index] = real(plate/(j(omega)*(v(out) - plate)))
  end
  destroy
  let step = step + 1
end

let c_code0_pf = c_code[0]*1e12
let c_full_pf = c_code[7]*1e12
let c_lsb_pf = (c_code[7] - c_code[0])/63*1e12
let ronc_ps = ronc_code[7]*1e12
let r_full_ohm = ronc_code[7]/c_code[7]
echo "c_code0_pf = $&c_code0_pf"
echo "c_full_pf = $&c_full_pf"
echo "c_lsb_pf = $&c_lsb_pf"
echo "ronc_ps = $&ronc_ps"
echo "r_full_ohm = $&r_full_ohm"

* A bit's step over code 0 is a little below its MIM capacitance, so its
* resistance reads 2 to 3% high.
let bit = 0
while bit < 6
  let step = bit + 1
  let c_bit = (c_code[step] - c_code[0])*1e12
  let ronc_bit_ps = ronc_bit[bit]*1e12
  let ron_bit = ronc_bit[bit]/(c_code[step] - c_code[0])
  echo "c_bit{$&bit}_pf = $&c_bit"
  echo "ronc_bit{$&bit}_ps = $&ronc_bit_ps"
  echo "ron_bit{$&bit}_ohm = $&ron_bit"
  let bit = bit + 1
end

* ----------------------------------------------------------------------------
* off-plate swing, all bits off then all on
* ----------------------------------------------------------------------------
* The operating point takes the DC values, so every code is cleared first.
let bit = 0
while bit < 6
  alter vc$&bit dc = 0
  let bit = bit + 1
end
tran 10p 40n

* Only the off phase, before the codes step at 20 ns, is judged.
let off = time lt 20e-9
let lowest = 10
let highest = -10
let bit = 0
while bit < 6
  let plate = v(xbank.bottom$&bit)
  let lowest = min(lowest, vecmin(plate + 10*(1 - off)))
  let highest = max(highest, vecmax(plate - 10*(1 - off)))
  let bit = bit + 1
end
echo "off_node_min_v = $&lowest"
echo "off_node_max_v = $&highest"
destroy

* ----------------------------------------------------------------------------
* off recovery, every bit from on to off at 20 ns
* ----------------------------------------------------------------------------
* An off plate rests at the mid-rail, and each bit turning off starts from
* 0 V. The figure is the last time any plate is more than 50 mV from rest.
op
let bit = 0
while bit < 6
  let rest[bit] = v(xbank.bottom$&bit)
  let bit = bit + 1
end
destroy
alter @vc5[pwl] = [ 0 $&high 20n $&high 20.2n 0 ]
alter @vc4[pwl] = [ 0 $&high 20n $&high 20.2n 0 ]
alter @vc3[pwl] = [ 0 $&high 20n $&high 20.2n 0 ]
alter @vc2[pwl] = [ 0 $&high 20n $&high 20.2n 0 ]
alter @vc1[pwl] = [ 0 $&high 20n $&high 20.2n 0 ]
alter @vc0[pwl] = [ 0 $&high 20n $&high 20.2n 0 ]
alter @vdrive[sin] = [ $&high 0 200meg ]
tran 1n 4u
let bit = 0
while bit < 6
  let away = abs(v(xbank.bottom$&bit) - rest[bit]) gt 0.05
  let last = vecmax(time*away)
  let recovery = max(recovery, last - 20.2e-9)
  let bit = bit + 1
end
let off_recovery_us = recovery*1e6
echo "off_recovery_us = $&off_recovery_us"
.endc

.end
