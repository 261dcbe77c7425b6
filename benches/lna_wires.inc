* ----------------------------------------------------------------------------
* lna_wires.inc    estimated wire and plate loads of the LNA
* ----------------------------------------------------------------------------
* The LNA is still a schematic, so its plates and routes are added here from
* Magic's nominal sky130A extraction rules (capacitance to substrate, area in
* aF/um2 and fringe in aF/um), at every corner as the extracted macro has them.
* The drawn LNA's extraction replaces this file.

* extraction rules
.param met2_area = 17.50e-18   met2_fringe = 37.76e-18
.param met3_area = 12.37e-18   met3_fringe = 40.99e-18
.param met4_area =  8.42e-18   met4_fringe = 36.68e-18
.param met5_area =  6.32e-18   met5_fringe = 38.85e-18
.func met2(length, width) {met2_area*length*width + met2_fringe*2*(length + width)}
.func met3(length, width) {met3_area*length*width + met3_fringe*2*(length + width)}
.func met4(length, width) {met4_area*length*width + met4_fringe*2*(length + width)}
.func met5(length, width) {met5_area*length*width + met5_fringe*2*(length + width)}

* MIM plates of one generator unit, from Magic's extraction of the kit's
* cap_mim_m3_1 cell: met3 bottom plate (terminal c1) and top plate (c0)
.param bottom28 = 16.35f   top28 = 2.91f
.param bottom25 = 13.69f   top25 = 2.59f

* ----------------------------------------------------------------------------
* input
* ----------------------------------------------------------------------------
* The input capacitor's stacked units put their met3 plates on the pin and
* shield the met4 plate on the input node. The pin's route is 100 um of met5.
Cw_rfin    rfin              0  {7*bottom28 + met5(100, 5)}
* coupling capacitor's top plates, the node's met3 run and M1's source strap
Cw_x       xdut.xlna.x       0  {3*top28 + met3(80, 4) + met2(40, 2)}
* coupling capacitor's bottom plates and M2's gate run
Cw_g2      xdut.xlna.g2      0  {3*bottom28 + met2(60, 2)}

* ----------------------------------------------------------------------------
* gm boost
* ----------------------------------------------------------------------------
Cw_g1      xdut.xlna.g1      0  {3*top28 + met2(40, 1)}
Cw_d2c     xdut.xlna.d2c     0  {3*bottom28 + met2(40, 2)}

* ----------------------------------------------------------------------------
* first stage and output pair
* ----------------------------------------------------------------------------
Cw_d1      xdut.xlna.d1      0  {top25 + met2(60, 2)}
Cw_d2      xdut.xlna.d2      0  {top25 + met2(60, 2)}
Cw_g3p     xdut.xlna.g3p     0  {bottom25 + met2(20, 1)}
Cw_g3n     xdut.xlna.g3n     0  {bottom25 + met2(20, 1)}

* ----------------------------------------------------------------------------
* outputs to the mixer's RF pins
* ----------------------------------------------------------------------------
* drain and load straps, then 100 um by 4 um of met4 to each pin
Cw_outp    xdut.rfp          0  {met2(40, 2) + met4(100, 4)}
Cw_outn    xdut.rfn          0  {met2(40, 2) + met4(100, 4)}
