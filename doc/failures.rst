.. ----------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

Design failures
===============

Each entry gives what failed, its cause and the fix. All runs are schematic runs.

1. Compression read across a level step
---------------------------------------

The first ``p1db`` runs reported a small-signal gain 1.2 dB below the conversion run and
no compression at all. Each DFT window ended on the last nanosecond of its step, where
the staircase changes level, so a window held two amplitudes. The windows now end 1 ns
before each level change (step 0 at 60 ns to 100 ns, later steps 29 ns into each 70 ns
step), and the -40 dBm gain agrees with ``conv`` to 0.02 dB at tt.

2. Setting B measured while the C bank recovered
------------------------------------------------

With the codes switched mid-transient, the B half of ``p1db`` read a lower small-signal
gain than its first compression step. A bit that turns off leaves its MIM plate near 0 V,
and the 500 kohm bias leg brings it back to mid-rail in about 25 us at tt and 32 us at
ss_hot. Under a large tank swing the switch's drain junction is forward-biased in that
time. The benches ``conv``, ``p1db``, ``iso`` and ``power`` now run each setting as its
own transient from its own operating point. ``main`` still switches mid-run, as the
product does, and measures with -40 dBm tones. The slow recovery was fixed later with
10 kohm bias and divider legs (entry 7).

3. Whole circuit measured before the reference had started
----------------------------------------------------------

``main`` missed the function row at ss_cold by 0.01 dB, with setting A 2 dB below
``conv``. At ss_cold and 1.62 V the constant-gm reference starts between 100 ns and 200 ns
after the 500 ns supply ramp ends, and the input networks' 40 ns time constants follow.
Reset is now released at 1 us and the windows moved to 1.2 us and 1.48 us. Setting A
then reads 7.0 dB at ss_cold, as in ``conv``.

4. Tail current low at ss_cold
------------------------------

The constant-gm reference sets 7.28 mA at ss_cold against 12 mA at tt (-39%), because
the cell's current falls as 1/R and with temperature, and the slow corner pairs high
resistance with cold. Core ratios of 4, 8 and 16, other unit densities and channel
lengths moved ss_cold only between 7.3 mA and 7.9 mA, and a temperature-compensating
resistor across the core diode created a second, low-current operating point. The
effective transconductance still holds within -7% of tt, so gain is kept. Compression is
the cost: ``p1db`` reads -10.7 dBm at ss_cold against -8 dBm or better elsewhere, inside
the specification's -14 dBm.

5. Planted bit-order fault not caught
-------------------------------------

The fault that reverses the C bank's bit order was meant to move centre A. Setting A's
code is 30 (011110), which reads the same reversed, so the fault leaves setting A
unchanged and moves setting B only from code 55 to 59, 3.5% in centre. The fault entry
stays in and is listed as a miss in signoff/pending. The design was not changed to make
it catch.

6. Conversion bandwidth wider than the held bandwidth
-----------------------------------------------------

With the LO switching, the conv bench read 55.6 MHz in setting A at tt against 50.3 MHz held,
and 75.5 MHz at ff, 1.62 V, 85 C with low R and C, outside the 62.5 MHz limit. At each LO
crossing both devices of a quad pair conduct, and their output conductance loads the tank:
setting A's differential tank resistance fell from 397 ohm held to 221 ohm balanced at tt.
The quad's current follows the constant-gm tail, which spans 7.3 mA to 17.8 mA. The fix is a
PMOS bleed (elkhorn_bleed) mirrored from the reference that carries 60% of each side's
current past the quad, and a quad channel of 0.18 um instead of 0.15 um. The tank bench now
reads 454 ohm held and 384 ohm balanced at tt, and conv reads 45.0 MHz against 43.9 MHz held
(signoff sim conv and ac at tt, schematic). The code search aims at 44 MHz held, because the
crossings spread the conversion bandwidth from -15% to +16% about tt. On the extracted core,
make crossings reads 39.0 MHz to 53.6 MHz over every corner and crossing, with conversion
gain of at least 6.88 dB in A and 2.47 dB in B (60% bleed, entry 16).

7. A setting change settled in 25 us to 32 us
---------------------------------------------

A C-bank plate that turns off returned to the mid-rail through 500 kohm and an unbypassed
25 kohm divider. The bias resistors and divider legs are now 10 kohm each, which costs
about 65 uS of tank loss per off bit (carried in the error budget). The cbank bench reads
an off recovery of 0.75 us to 1.19 us over the five corners (signoff sim cbank, schematic).

8. Code pins above the supply during the ramp
---------------------------------------------

The co-simulated logic drove its outputs to 1.8 V from its first clock edge while VDD was
still ramping. The pins now leave the logic through sky130_fd_sc_hd__buf_2 cells powered
from VDD, and main reads the highest pin 10 uV over the supply during the ramp and reset.
After the ramp, a falling buffer output bumps about 86 mV over VDD for a moment (feed-forward
through the output stage), which the figure does not judge.

9. Balanced tank resistance at ss with low R and C
--------------------------------------------------

At the four crossings of ss devices with low R and C, setting A's balanced-quad tank
resistance is 0.75 to 0.78 of the held figure, against the project row's 0.8 (make
crossings, schematic, and again on the extracted core), and 0.73 to 0.74 once the bleed was
set back to 60% (entry 16). The conversion bandwidth at those crossings is 49.4 MHz to
53.6 MHz on the extracted core, inside its limits, so the case is listed in
signoff/pending rather than mended.

10. Per-finger extraction too slow for CI
-----------------------------------------

Magic extracts each gate finger as its own device: 1,869 MOSFET fingers against the
schematic's 119 devices. One conv run at tt on that netlist was stopped after 10 minutes
(schematic: 16 s). scripts/merge_fingers.py now merges each group of parallel fingers into
one device of nf fingers with summed junction areas and keeps Magic's capacitors as they
are. signoff's ``extracted`` key checks that the merged netlist matches the schematic and
holds Magic's capacitance. conv then takes 48 s and p1db 212 s at tt.

11. Resistor markers lost in a second GDS write
-----------------------------------------------

Writing the C bank's GDS after the core's in the same Magic session gave resistors that
extracted as res_generic_po, so LVS failed. The bank's GDS is now written by a second,
separate Magic run from the saved .mag files.

12. VDD shorted to VSS in the first LVS
---------------------------------------

The via that brought each C bank's VDD pin down to its track sat just inside the bank,
on the bank's p-tap guard ring. The via now sits below the bank, in the VSS strap's
channel, where only met2 and met1 run.

13. Plate nets unnamed in the bank's own extraction
---------------------------------------------------

The cbank bench probes each bit's bottom plate by name, and the bank's own extraction
named those nets by position. The layout now labels each plate net (bottom0 to bottom5)
inside the bank.

14. Centre lower on the extracted core
--------------------------------------

On the extracted core the held centre of setting A fell from 199.1 MHz to 192.0 MHz at tt
with the schematic's codes. Wiring capacitance adds to it, and Magic counts the overlap of
each MIM unit's met4 contact plate over its met3 bottom plate as wiring capacitance (about
25 fF a unit, 1.6 pF a bank), which the device model already holds. The codes were searched
again on the extracted core (A: C 28, R 4; B: C 52, R 11; after later changes A: C 27,
R 4; B: C 52, R 10), so the centres are right on
what is signed off, and the real centre may sit up to about 2.5% higher than reported.

15. Conversion gain margin at ff, 1.62 V, 85 C, high R and C
------------------------------------------------------------

On the extracted core, make crossings read a conversion gain of 5.24 dB in setting A at the
crossing of ff devices with high R and C at 1.62 V and 85 C, inside the 5 dB limit but
short of the 0.5 dB margin that the design holds. That crossing pairs the fast devices'
low tail current (high resistance) with the narrowest tank. The degeneration went from
eight 104 ohm legs a side (13 ohm) to ten (10.4 ohm), which raised the effective
transconductance about 0.8 dB at every corner; the crossing then read 6.03 dB and tt
10.19 dB (signoff sim conv on the extracted core, before the codes were searched again).
p1db at tt moved from -11.3 dBm to about -12.6 dBm against the -14 dBm limit.

16. Compression at ss_cold with the full bleed
----------------------------------------------

With a bleed of 70% and ten degeneration legs, the results run read p1db -14.14 dBm at
ss_cold on the extracted core, below the -14 dBm limit. The bleed is a DC current, so a
large RF swing drives the quad's share of a side's current to zero, and at ss_cold the
quad kept only 1.1 mA a side. The bleed was set back to 60% (twelve units a side instead
of fourteen). On the extracted core p1db then reads -13.18 dBm at ss_cold, the tank bench
0.81 to 0.83 balanced over held, and conv 46.1 MHz against 44.4 MHz held at tt (3.8%).

17. Strap resistance over budget after the transconductor grew
--------------------------------------------------------------

Ten degeneration legs a side widened the transconductor, which widened the centre column
and lengthened the tank and return straps: the whole CI run read 0.209 ohm a side against
the 0.2 ohm row. The tank strap now reaches up to the C banks' top edge (18.5 um deep
instead of 16 um) and the VSS strap is 36 um tall instead of 30 um, which gives 0.188 ohm a
side (make layout, build/layout/elkhorn_core_straps.txt).

18. Sum product folded onto the lowest IF tone
----------------------------------------------

The first switching deck read a conversion transconductance of 10.0 mS at 125 MHz against
17.6 mS at the other four tones (tt, extracted core). With the tank nodes held, the drain
currents carry the sum products near 4.1 GHz unfiltered, and the tone reader took 32
points a period, 4 GHz at 125 MHz, which folded 4.125 GHz onto 125 MHz. The block decks
now read IF tones at 1,024 points a period, about 8 ps a point, and a test plants a larger
4.125 GHz product beside a known 125 MHz current. The 200 MHz figure moved by 0.6%.

19. Third-order term of the held pair overstated the compression
----------------------------------------------------------------

A two-tone staircase into the pair with the quad held read an IM3 slope above 3 and gave a
model P1dB of -15.4 dBm at ss_cold, 2.2 dB below the transistors' -13.2 dBm (p1db bench,
extracted). With the quad held, its source nodes sit at another level than while it
switches, and at 1.62 V the pair's own headroom differs with them. The staircase now runs
with the LO switching and the tank nodes held, and the IF products give the third-order
term. Its slope is below 3, so the fitted fifth-order term expands; the model holds the
gain at its least value past the fit's turning point and takes the first level where the
gain is 1 dB down.

20. Degeneration fault did not fit or did not match
---------------------------------------------------

Legs 17.07 um long (1.04 kohm at W 5.73) made the centre column 235.8 um tall against the
222.3 um beside the C banks, and the layout script stopped. Legs of W 0.69 and L 1.09 fit,
but the transconductor's leg row then shrank under the pair's source risers, and
extraction found the inputs shorted to VSS. The legs now sit at a fixed 6.33 um pitch, so
their straps keep their span whatever the legs' width. The drawn core and its extraction
are unchanged (the merged netlists compare equal), and the faulted copy extracts and
matches.

21. The model stopped on the faulted core
-----------------------------------------

The first clean-clone CI run with the degeneration fault ended in SIGNOFF FAIL: on the
faulted core (1.04 kohm legs) the model bench exited at three corners, because the held G
never fell by 1 dB within 1.8 V below the supply and, at ss_hot, the two-tone fundamental
did not compress between -25 and -19 dBm. signoff counts a row that gives no value as not
caught. The headroom is now given as the sweep's last drop with a note, the third-order
term keeps the sign that the fundamental shows, and the compression curve holds the gain
at its least value and the output at its peak, so an expansive fit gives no compression
up to the top level, which the model reports with a note. On the faulted copy the model
then reads -10.47 dB (tt) to -25.25 dB (ss_hot) for setting A, and stays within 0.054 dB
of the transistors.

22. Transconductor with the gain step did not fit the centre column
-------------------------------------------------------------------

The second row of degeneration legs, the two bypass switches and their driver made the
transconductor 48.0 um tall instead of 31.1 um, and the centre column had 1.55 um to spare
beside the C banks, so the layout script stopped. The bleed now sits mirrored above the
R-bank code tracks, between the R banks, and its drain outputs come down on met3 beside
the quad into the drain channel; NB and the bleed's return run up the left gap. The quad
keeps its height, so the tank, C-bank and return straps, and their 0.188 ohm a side, are
unchanged (make layout).

23. Two make targets extracted the core at once
-----------------------------------------------

`make results` and `make crossings`, started together after the code search had
rewritten ip/codes.spice, both found the merged netlist older than the schematics and
both started `signoff extract`. The second stopped on signoff's lock of its run folder
and made nothing. The targets are run one after the other, or after `make layout`.

24. Crossings showed no gain step
---------------------------------

The first `make crossings` with setting C marked the gain_step row MISSED with no value at
every corner and crossing. signoff's summary line of a bench holds fewer figures than its
post script prints, and scripts/crossings.py and scripts/results.py read only that line,
so ``step_db``, printed after ``g_200_ms`` and ``c_g_200_ms``, never reached them. Both
scripts now also read every figure that the post script printed in the run folder, and the
gm bench prints ``step_db`` first. The next run read 2.45 dB to 2.91 dB, all met.

25. Bank faults gave no value once setting C joined the ac bench
----------------------------------------------------------------

The first clean-clone CI run with setting C ended in SIGNOFF FAIL on its faults: with the
C bank's bit order reversed, setting C's code 16 became code 2 and its peak moved to
458 MHz at tt, past the ac bench's 400 MHz sweep top, and with bit 4 typed as 6 units its
upper -3 dB edge passed 400 MHz at ff_cold. The ac post stops on any setting it cannot
measure, so centre_a, which the two faults are caught on, gave no value, and signoff counts
that as not caught. The ac bench now sweeps to 1 GHz in the same 1 MHz steps, so the
unfaulted figures are unchanged; on the faulted copies centre_a reads 146.9 MHz at tt
(bit order) and 259.9 MHz at ff_cold (bit weight), both outside 170 MHz to 230 MHz
(``signoff sim signoff/elkhorn.toml ac`` on each faulted copy's extraction).

26. The macro read the core back from its Magic files
-----------------------------------------------------

The first DRC of the macro, with stand-in blocks around the core, reported thousands of
errors inside the core (poly.1a, li.1, ct.1_b, licon.9 and more) and none in the new
wiring. The macro script had loaded the core from the .mag files that the core script
writes, and the GDS that Magic wrote from them was not the core's own GDS. The script now
reads build/layout/elkhorn_core.gds with ``gds readonly true``, so the macro holds exactly
the cells that signoff/elkhorn_core.toml signs off, and the next DRC passed.

27. The LO network's substrate tie reached into the buffer
----------------------------------------------------------

The LO network's VSS pin was first tied down onto the IF buffer's VSS bar by a met1 to met3
stack that reached 1 um inside the buffer, where it met the buffer's tap ring: met1
spacing (m1.2) and via1 and via2 shape errors. The stack now sits just above the buffer's
edge, and only met3 reaches down onto the bar.

28. Follower dummies that shared the drain stripe
-------------------------------------------------

In the IF buffer's first drawing each follower's end dummy shared the outer VDD stripe,
so the dummies were devices from VDD to VSS and not shorted ones. LVS drops only shorted
dummies, and counted 5 devices against the schematic's 4. Each dummy now has its own
diffusion, tied to VSS alone.

29. A second GDS write dropped the resistor's rpm layer
-------------------------------------------------------

Writing a second GDS in one Magic session lost the rpm layer (86/20) of the res_high_po
subcell that the two input networks share, so it extracted as res_generic_po and LVS
failed. Each block check writes its GDS in a session of its own, and the macro script
writes its GDS once.

30. The drawn buffer missed its bandwidth at ss_cold
----------------------------------------------------

The first ``make crossings`` on the extracted macro marked the project row ifbuf_bw
MISSED at ss_cold, 1.978 GHz against 2 GHz (2.03 GHz on the schematic buffer before). The
buffer's drawn output wiring adds about 90 fF of wiring capacitance to each output, mostly
its met2 and met3 OUT bands over the sink rows; without it the same run read 2.128 GHz
(a copy of the ss_cold run with those capacitors removed, outside CI). Each sink is now
six 40/1 units of the core's tail instead of five (W 240, 48 fingers), which raises the
followers' current 20%: the buffer reads 2.137 GHz at ss_cold and the power 32.2 mW at tt
(ifbuf and power benches, extracted macro). A wider follower (W 72) alone gave 2.083 GHz
in the same copy.

31. The first clean-clone run with the macro failed its flow and a fault
------------------------------------------------------------------------

The first clean-clone CI run with the macro ended in SIGNOFF FAIL on signoff/elkhorn.toml,
with the core and macro configurations both SIGNOFF PASS. ``make signoff`` had started the
three configurations as jobs of one ``make -j3``, and the stock OpenROAD flow of the flow
bench joined that make's job server through MAKEFLAGS and ran its own steps out of order
(no rule for 2_1_floorplan.sdc), so the three flow rows gave no value. Each configuration
now starts with MAKEFLAGS, MFLAGS and MAKELEVEL removed from its environment, and the flow
bench then passed under a ``make -j3`` parent (0 route violations, 9.391 ns setup and
0.155 ns hold slack). The planted fault cbank_bit_order did not apply, because its patch
still carried the core script's helper procedures as context after they had moved to
layout/elkhorn_wiring.tcl; the patch was made again against the current script, and its
build reads centre A at 146.5 MHz at tt (ac bench on the faulted copy's extracted macro).

32. A bare transistor sink doubled the LNA's noise
--------------------------------------------------

The first LNA (schematic, with the extracted macro as its load, run outside CI) had a
plain W 128, L 1 nfet as the common-gate source's sink and read a noise figure of 5.55 dB
at tt, 1.07 of its noise factor coming from the sink alone. The kit's channel noise factor
reads about 2 at these lengths and currents, not 2/3, so a sink of 9.6 mS adds about
gamma gm Rs = 1. The sink is now a W 32, L 0.5 device over a 210 ohm degeneration
resistor with a filtered gate, whose noise is close to the resistor's: 0.19 of the noise
factor in the budget (doc/lna_budget.rst) and an LNA noise figure of 3.64 dB at tt (lna
bench).

33. Miller capacitance on the input node spoiled the match
----------------------------------------------------------

With the common-source device grown to W 400 for its noise, the same runs read S11 of
-6.6 dB at tt: its gate-drain capacitance, multiplied by the stage's gain of about 9, put
about 1.2 pF on the input node. The common-source device now sits under a W 400 cascode
whose gate is the common-gate gate, is W 240, and the input capacitor is 25 pF: S11 reads
-11.4 dB or better at the five corners (lna bench).

34. The output pair's gain followed the supply
----------------------------------------------

A pseudo-differential output pair, its gates biased from a diode replica at 0.6 V of
drain, read 27.8 dB of LNA gain at ff_cold (1.98 V) against 24.0 dB at tt and 21.8 dB at
ss_hot. Its L 0.15 devices sit at 1.6 V of drain, and their current rose with the supply
through drain-induced barrier lowering. A cascode on the pair held its current (a spread
of 1.6 dB) but left the first stage's imbalance of up to 2 dB at the outputs. The pair now
shares one 110 ohm tail resistor, whose replica sets the gate bias: its current follows the
reference whatever the drain voltage, and its common-mode feedback holds the outputs
within 0.57 dB and 4.4 degrees of opposition at the five corners, with 19.1 dB to 25.1 dB
of gain (lna bench).

35. The chain compressed before -28 dBm at the cold corners
-----------------------------------------------------------

The first receive top read a chain input P1dB of -28.08 dBm at tt (chain_p1db bench, LNA
schematic, extracted macro), under the -28 dBm row, and about -30 dBm at ff_cold in a
shorter staircase run outside CI. Probing the LNA's nodes in that run showed the output
pair compressing first: at -28 dBm its differential output had lost 0.62 dB at tt and
1.04 dB at ff_cold while the first stage had lost under 0.1 dB. The W 96 pair sat near
weak inversion (gm 16.2 mS on 1.15 mA at tt), and at ff_cold its gm rose 44% on 9% more
current, so the LNA's gain spread 6.1 dB over the corners and the mixer behind it, which
also gains most at ff_cold, took a larger swing there. Three changes were run at all five
corners: a W 32 pair (ff_cold -28.49 dBm, and the chain's noise estimate rose to
11.03 dB at tt), the W 32 pair with 4% more common-source current and a 255 ohm sink
degeneration (ff_cold -28.52 dBm, ss_cold -27.81 dBm, noise estimate 10.93 dB), and a W 64
pair with 20 ohm of degeneration a side, 4% more common-source current and 178 ohm loads.
The last keeps every LNA and chain row: the degeneration linearises the pair and cuts
its gm's rise at ff_cold to 29%. Its margins are thin (section 11 of the datasheet), and
the cause, gm/Id rising at the cold corners at a current that the constant-gm reference
does not lower, stays with the LNA's reference.

36. The LNA's match and the chain's gain A miss at one crossing
---------------------------------------------------------------

``make crossings`` on the first receive top read an S11 of -9.71 dB (row lna_s11, at most
-10 dB) and a chain conversion gain A of 23.76 dB (row chain_cg_a, at least 24 dB) at the
crossing of ff devices, 1.62 V, 85 C and high R and C (lna and chain_conv benches, LNA
schematic, extracted macro). The input impedance there was 56.5 - j36.0 ohm at 2.2 GHz
against 51.6 - j27.0 ohm at tt (an .ac probe of the lna bench's deck, run outside CI): the
input node's conductance fell to 12.6 mS from 15.1 mS, with about 0.57 pF beside it at
both points. The constant-gm reference lowers the common-gate device's gm as its
res_high_po rises, which holds the stage's gain but not its input conductance; at this
crossing the common-gate device ran 1.15 mA with a gm of 11.8 mS against 1.29 mA and 13.9
mS at tt. The chain's gain misses because the mixer's own conversion gain A is at its
lowest there (6.11 dB, conv bench) while the LNA gives 17.45 dB. Three changes were run at
tt and at the crossing (lna bench decks with the LNA edited, outside CI). Two raised the
common-gate current, each with the common-gate replica narrowed to match: the sink's gate
replica widened to W 2.4 with a 175 ohm sink degeneration (S11 -9.86 dB at the crossing,
1.1% more LNA current at tt), and the replica narrowed to W 1.67 over a 4.1 kohm resistor
(10% more common-gate current, S11 -9.92 dB at the crossing, and the LNA's noise figure at
tt 3.82 dB against 3.78 dB, about 0.04 dB more on the chain's noise estimate by its
formula, over the 11 dB row that C holds by 0.01 dB). Neither reached -10 dB: the sink
sits in triode (Vds 0.24 V against a Vdsat of 0.33 V at tt) and takes little more current
for a higher gate. The third widened the common-gate device to W 80 at the same current,
its gm 13.4 mS at the crossing: S11 read -9.93 dB there, while the LNA's gain rose 0.69 dB
at the crossing and 0.36 dB at ff_cold (22.94 dB), where the chain's compression point
stands 0.46 dB above its -28 dBm row. It was not taken: it leaves S11 short and would
spend most of that compression margin. Both cases stay listed in signoff/pending with
their figures; the input node's capacitance and the sink's headroom are the levers for
the drawn LNA.

37. CI ran over 30 minutes with the receive top
-----------------------------------------------

The first clean-clone CI run with the receive top took 2,391 s on commit 78c0e51 (spec
rows 1,129 s, faults 1,197 s). The other faults were done within two minutes, and the
model bench's fault (degeneration_legs_model) took the rest: its nine block decks ran one
after another at each corner, about 3.8 minutes a corner with the tank_lift, lna and
chain_conv decks added, and signoff ran the fault's corners one or two at a time. The
decks are independent, so the model now runs them four at a time, longest first (about
1.7 minutes a corner at tt, the same figures to the last digit printed). The next run took
1,714 s on commit a52d193, faults 441 s.

38. Sign-off benches over the CPU budget
----------------------------------------

The clean-clone run on 1b6e327 used about 9,200 CPU seconds on 8 cores, and the
30-sample LO-at-RFIN deck will add about 950, against a budget of 8,000. Most of it went
to transients at a 10 ps maximum step. Each transient bench was run at tt and ss_cold
with longer steps and compared with the same deck at 10 ps (``signoff sim``, extracted
macro). A step was kept where every printed dB figure stayed within 0.05 dB of the 10 ps
figure and every other figure within 0.5%. The following table gives the steps taken and
the largest change at either corner.

========================== ====== ================================ ========================
Bench or deck              Step   Largest dB change                Largest other change
========================== ====== ================================ ========================
main                       20 ps  0.036 dB (cg_a_db, ss_cold)      0.3% (pin_over_supply_v)
conv                       20 ps  0.033 dB (cg_a_db, ss_cold)      0.04% (bw_b_mhz)
iso, two mismatch samples  20 ps  0.019 dB (lo_if_c_db, ss_cold)
p1db                       15 ps  0.031 dB (p1db_b_dbm, tt)        0.07% (tank_peak_c_v)
chain_p1db                 15 ps  0.024 dB (chain_p1db_c_dbm, tt)  0.25% (mixer_swing_c_v)
power                      40 ps                                   0.004% (power_mw)
switching, five-tone runs  20 ps  0.033 dB (model, ss_cold)        0.43% (model eta_c)
tank_lo                    40 ps
========================== ====== ================================ ========================

The last two rows were judged on the model bench's figures. The gains rise about 0.03 dB
at 20 ps because the readout interpolates the RF pins linearly between the simulator's
points, which takes 0.014 dB off a 2.2 GHz tone at 10 ps and 0.055 dB at 20 ps. The 1 dB
points move more than the gains, because an error in the gain drop moves the
interpolated point about four times as far: p1db moved 0.075 dB at 20 ps and chain_p1db
0.057 dB. The two-tone switching runs keep 10 ps, because their IM3 moved 0.08 dB at
15 ps and 0.16 dB at 20 ps. chain_conv keeps 10 ps, because its LO at the RFIN pin, near
-133 dBm (about 0.07 uV, under the solver's 1 uV voltage tolerance), moved 0.4 dB at 15 ps
and 3 dB at 20 ps. The compression staircases now start at -15 dBm (p1db) and -32 dBm
(chain_p1db) on their old grids and timing, so each transient is 670 ns in place of 810 ns
and 740 ns. At 10 ps the shorter staircases moved no 1 dB point by more than 0.001 dB
at tt.

The following table gives each bench's CPU time at tt from ``signoff sim`` (user and
system, one corner, about 18 s of it the macro's extraction).

=============================== ============ ============
Bench                           10 ps        New
=============================== ============ ============
main                            333 s        203 s
p1db                            293 s        189 s
chain_p1db                      304 s        203 s
conv                            61 s         41 s
iso, two samples                76 s         47 s
power                           47 s         27 s
model                           230 s        168 s
=============================== ============ ============

Scaled to the five corners, the 30 iso samples and the model bench's fault, the estimate
is about 2,900 CPU seconds less for a whole run.

39. The landed LNA missed its match once its wire loads were added
------------------------------------------------------------------

With its MIM plates and routes added (benches/lna_wires.inc, Magic's nominal extraction
rules), the landed LNA read S11 of -8.19 dB at tt (row lna_s11, at most -10 dB), a noise
figure of 4.22 dB and a chain noise estimate of 11.39 dB to 11.46 dB (lna and chain_noise
benches at tt, run outside CI on the landed netlist). The lna bench's input node figures
read 0.96 pF and 16.2 mS at 2.2 GHz: the 25 pF input capacitor's sixteen met3 plates
(0.26 pF) sat on the node beside the common-source gate, seen through its coupling
capacitor, and the sink's drain, which ran in triode. The LNA was redesigned (failures 40
and 41), and its input capacitor is now seven stacked units whose met3 plates sit on the
pin while the shared met4 plate on the input node is shielded.

40. The LNA's reference did not hold its devices' gm
----------------------------------------------------

A test device at the common-gate device's size and current density, biased from the
landed reference with 0.6 V of drain, gave gm times a 400 ohm res_high_po from 5.77 to
7.83 over the five corners and ten crossings, a 2.65 dB spread, and the LNA's gain spread
5.4 dB with its wire loads (16.6 dB at ss_hot to 22.0 dB at ff_cold). The reference's
L 1 devices ran at less than half the RF devices' inversion level, and the sink sat in
triode, so the common-gate current followed the input node's voltage more than the
reference. Three references were run on the same test device (ngspice decks outside CI):
L 1 devices at the RF devices' inversion level (1.81 dB), L 0.5 devices (1.85 dB) and
cascoded L 0.15 devices (1.77 dB). The first was taken, as it needs no cascode branch,
and every stage now takes its current from a replica at its own current density: the
common-gate replica over 21 units of the sink resistor, the common-source replica under
the cascode's own gate, and the output pair's replica over its degeneration's and its
tail's replicas. Over the same fifteen points the LNA's gain now spans 18.29 dB to
22.27 dB (lna bench, crossings configuration).

41. A plain common-gate stage could not hold the match and the noise row together
---------------------------------------------------------------------------------

With the wire loads, the reference of failure 40, a 340 ohm resistor as the sink and a
cascode gate of its own, a search over the stages' currents and sizes (the lna deck at
the fifteen corners and crossings, scored on the rows and the budget, outside CI) ended
with S11 at -9.34 dB at ff devices, 1.62 V, 85 C and high R and C, and the chain's
noise estimate at 11.38 dB to 11.46 dB at tt (row at most 11 dB). A common-gate device
wide enough for the match loaded the input node (0.72 pF at tt), and the common-source
device had too little current left for its noise. The common-gate gate is now driven in
antiphase from the common-source cascode's source through 4.7 pF, which raised the input
node's conductance from 18.5 mS to 32.1 mS at tt on the same sizes. The same search then
reached a worst S11 of -10.63 dB with the node at 0.67 pF at tt, and a chain estimate of
10.78 dB to 10.88 dB. The boost closes a loop through the input node: the boost bench
breaks it at the cascode's source in a copy of the netlist and reads its gain from 1 kHz
to 40 GHz, which must stay under unity at every corner (row lna_boost_loop, at most
0 dB, and failure 43).

42. Budget lines of the LNA's margin step missed after three attempts
---------------------------------------------------------------------

Six budget lines of the margin step are missed by the LNA as built, while every row
that they guard holds. Each attempt below was run on the lna deck (or on one setting of
the chain_p1db deck) at the fifteen corners and crossings with the LNA edited, outside
CI, and its currents are those of the operating point at tt. The following table gives the attempts.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Budget line, best figure
     - Attempt
     - Figures
   * - LNA NF 3.5 dB at tt (3.61 dB) and chain estimate 10.7 dB (10.80 dB to 10.87 dB)
     - common source 6.1 mA, pair 2.0 mA a side
     - 3.64 dB, 10.82 dB to 10.92 dB
   * -
     - common source 6.6 mA, pair 1.8 mA a side (taken)
     - 3.59 dB, 10.78 dB to 10.88 dB
   * -
     - common source 7.0 mA, pair 1.6 mA a side
     - 3.56 dB, 10.76 dB to 10.86 dB at 11.8 mA, 0.2 mA under the 12 mA row
   * - Input node 0.65 pF at tt (0.681 pF) and S11 -11 dB everywhere (-10.54 dB)
     - common-source W 240
     - 0.651 pF, S11 -10.84 dB, chain estimate up to 10.94 dB
   * -
     - coupling capacitor 3.1 pF
     - 0.642 pF, S11 -10.96 dB, chain estimate up to 10.99 dB
   * -
     - boost capacitor 6.3 pF
     - 0.664 pF, S11 -10.69 dB
   * - LNA gain 18.5 dB to 22 dB everywhere (18.29 dB to 22.27 dB)
     - common-source W 240
     - 18.29 dB to 22.18 dB
   * -
     - coupling capacitor 3.1 pF
     - 18.18 dB to 22.06 dB
   * -
     - common source 7.0 mA
     - 18.32 dB to 22.34 dB
   * - LNA's compression at the chain's 1 dB point 0.55 dB (0.62 dB)
     - pair degeneration 60 ohm
     - 0.52 dB and 0.54 dB in A, LNA gain 1.3 dB lower
   * -
     - pair 2.0 mA a side
     - 0.46 dB and 0.49 dB in A, chain estimate up to 10.92 dB
   * -
     - pair loads 150 ohm
     - 0.51 dB and 0.55 dB in A

The compression attempts are read in setting A at ff_hot and at ff devices, 1.62 V,
85 C, high R and C, where the taken design reads 0.48 dB and 0.53 dB in A and the worst
setting reads 0.57 dB and 0.61 dB. The attempts were run with the common-gate gate's
10 kohm bias resistor, before failure 43; its 1 kohm successor moved the taken design's
figures by up to 0.1 dB, and the first column gives them from the last ``make
crossings``. The common-source device's noise (0.63 of F - 1 at tt)
sets the noise lines at the current that the 12 mA row leaves, and each lever on the
input node's capacitance, the gain spread or the output pair's compression spends the
chain's noise margin, which the 11 dB row holds by 0.13 dB. The datasheet states each
line with its best figure.

43. The boost loop's gain passed unity at one crossing
------------------------------------------------------

The first ``make crossings`` on the redesigned LNA read a boost loop gain of +0.14 dB at
ss devices, low R and C, 1.62 V and 85 C (row lna_boost_loop, at most 0 dB), with
-2.9 dB at tt. The peak sat near 20 MHz, below the RF, where the input capacitor leaves
the input node to the sink and the common-gate device alone, and the common-gate gate's
10 kohm bias resistor put the boost's high-pass corner at 3.4 MHz. The resistor is now
1 kohm, which moves the corner to 34 MHz: the loop reads -1.59 dB at that crossing and
-4.6 dB at tt (boost bench, crossings configuration), and the LNA's noise figure at tt
rose 0.01 dB (lna deck, outside CI).
