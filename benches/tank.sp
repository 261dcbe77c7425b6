tank: differential tank resistance, quad held switched and balanced
* ----------------------------------------------------------------------------
* tank.sp    tank resistance, quad held and balanced
* ----------------------------------------------------------------------------
.include $ROOT/benches/mixer.inc
.include $ROOT/benches/codes.inc
Vdd    vdd   0  {vdd}
Vsel   sel   0  dc 0 pwl(0 0 1 0)

* LO pins terminated, quad gates forced: hold = 1 V switches one device of
* each pair fully on, hold = 0 V puts all four at balance as at an LO crossing
Rlop   lop   0  50
Rlon   lon   0  50
Vhold  hold  0  1
Bhp    xdut.log_p  0  V=v(xdut.vb_lo)+0.45*v(hold)
Bhn    xdut.log_n  0  V=v(xdut.vb_lo)-0.45*v(hold)

* RF pins terminated, 1 A differential test current into the tank
Rrfp   rfp   0  50
Rrfn   rfn   0  50
Itest  xdut.outn  xdut.outp  dc 0 ac 1

.control
save xdut.outp xdut.outn vdd
let r_ohm = vector(4)
let step = 0
while step < 4
  if step < 2
    alter vsel dc = 0
  else
    alter vsel dc = 1
  end
  if (step = 0) | (step = 2)
    alter vhold dc = 1
  else
    alter vhold dc = 0
  end
  ac lin 401 100meg 300meg
  let r_ohm[step] = vecmax(real(v(xdut.outp) - v(xdut.outn)))
  destroy
  let step = step + 1
end
let r_held_a_ohm = r_ohm[0]
let r_bal_a_ohm = r_ohm[1]
let r_held_b_ohm = r_ohm[2]
let r_bal_b_ohm = r_ohm[3]
let bal_ratio_a = r_ohm[1]/r_ohm[0]
let bal_ratio_b = r_ohm[3]/r_ohm[2]
echo "r_held_a_ohm = $&r_held_a_ohm"
echo "r_bal_a_ohm = $&r_bal_a_ohm"
echo "r_held_b_ohm = $&r_held_b_ohm"
echo "r_bal_b_ohm = $&r_bal_b_ohm"
echo "bal_ratio_a = $&bal_ratio_a"
echo "bal_ratio_b = $&bal_ratio_b"

* ----------------------------------------------------------------------------
* tank common mode at a change from A to B
* ----------------------------------------------------------------------------
alter vsel dc = 0
alter vhold dc = 1
alter @vsel[pwl] = [ 0 0 20n 0 21n 1 ]
tran 0.1n 300n
let common = (v(xdut.outp) + v(xdut.outn))/2 - v(vdd)
let settled = common[length(common) - 1]
let cm_dip_v = vecmin(common) - settled
let cm_rise_v = vecmax(common) - settled
echo "cm_dip_v = $&cm_dip_v"
echo "cm_rise_v = $&cm_rise_v"
.endc
.end
