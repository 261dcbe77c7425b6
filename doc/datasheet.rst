.. ----------------------------------------------------------------------------
.. datasheet.rst    elkhorn-downmix datasheet
.. ----------------------------------------------------------------------------

elkhorn-downmix datasheet
=========================

1. Description
--------------

elkhorn-downmix is a double-balanced Gilbert down-conversion mixer on the SKY130 PDK. A
degenerated nfet_01v8 pair converts the RF voltage to current, a switching quad driven by
a 0 dBm LO commutates it, and a parallel RLC tank per side turns it back into voltage at
the IF. The tank's 40 nH inductor is fixed and sits outside the core. A 6-bit MIM bank
sets the centre and a 5-bit res_high_po bank restores the bandwidth, so one circuit holds
50 MHz of bandwidth at three IF centres: 200 MHz (setting A), 150 MHz (setting B) and
250 MHz (setting C). Setting B, with the larger capacitance, needs the smaller resistance
and carries about 5 dB less gain than A. Setting C's tank is left mostly to the inductor
and the switches, so it would carry about 4 dB more than A at the fast corners and swing
its tank past the supply limit of the R bank's off switches. A degeneration segment in
each side of the transconductor, bypassed by an nfet switch in A and B and opened in C,
lowers C's transconductance by about 2.7 dB (the gain step). A constant-gm reference sets
the 12 mA tail so that the transconductance follows 1/R of the same resistor kind as the
degeneration. A PMOS bleed mirrored from the same reference
carries 60% of each side's current past the quad, so the quad's output conductance loads
the tank little while it switches. Source followers buffer the IF into 1 pF a side. The
architecture follows section 2.3 of "CMOS Wide Tuning Gilbert Mixer with Controllable IF
Bandwidth in Upcoming RF Front End for Multi-Band Multi-Standard Applications" (J. Ren,
2022), and the coarse-then-fine code search follows its sections 3.1 and 3.2.

The mixer is usable alone, from a 100 ohm differential RF source. For a 50 ohm
single-ended antenna port it has a receive top, elkhorn_rx: elkhorn_lna, an inductorless
noise-cancelling balun LNA with its own constant-gm reference, drives the mixer's RF pins
(section 11). The LNA is a schematic in this release.

The whole mixer but its inductors is one hard macro, elkhorn_macro: the RF and LO input
networks, the core (reference and tail mirror, transconductor, bleed, quad, both C banks
and both R banks) and the IF buffer, drawn by layout/elkhorn_macro.tcl and
layout/elkhorn_core.tcl from the PDK's device generators. The tank nets OUTP and OUTN are
pins of the macro, and the two inductors outside it stay a lumped model, since the PDK has
no inductor model. Every row of the specification is signed off on the macro's Magic
extraction, with parallel fingers merged and the strap resistances computed from the drawn
shapes added. The control logic is synthesised apart and runs in the benches through
d_cosim.

A Python model (elkhorn/model.py) gives gain, centre, bandwidth, noise, compression and
IIP3 from block simulations of the same corner, and is compared with a transistor
conversion run at every corner. Each figure below names the run and the view that made it:
schematic, extracted (the drawn macro's extraction with the inductor model) or model.

2. Ports
--------

The ports are listed in the following table. Levels are for 1.8 V. The mixer
(elkhorn_mixer) has every port but RFIN and VDD_LNA; the receive top (elkhorn_rx) has
RFIN and VDD_LNA in place of RFP and RFN, and every other port of the mixer unchanged.

============== ========= ==================================================================
Port           Direction Function
============== ========= ==================================================================
VDD, VSS       supply    1.62 V to 1.98 V, -40 C to 85 C
RFP, RFN       input     RF, AC-coupled on chip, driven from 100 ohm differential
LOP, LON       input     LO, 0 dBm available from 100 ohm differential, AC-coupled
IFP, IFN       output    buffered IF, each loaded by 1 pF
RFIN           input     receive top only: RF from a 50 ohm antenna, in place of RFP and RFN
VDD_LNA        supply    receive top only: the LNA's supply, 1.62 V to 1.98 V with VDD
CLK            input     control clock, 50 MHz
RST_N          input     asynchronous reset, active low, selects setting A
SETTING[1:0]   input     0 selects A, 1 selects B, 2 selects C, 3 is reserved
SETTING_ERROR  output    high while the reserved setting is applied
============== ========= ==================================================================

The tank pins OUTP and OUTN of the macro each take one 40 nH inductor to VDD (section 8
lists every pin of the macro). The control logic drives the core's bank codes C_CODE[5:0] and R_CODE[4:0] and the gain
step's GAIN_LOW, which is high in setting C alone. Each leaves the logic through a
sky130_fd_sc_hd__buf_2 powered from VDD, and inside the transconductor an inverter turns
GAIN_LOW into the gate of the two bypass switches.

3. Settings
-----------

The codes below were found by the code search at tt on the extracted macro (AC runs with
the quad held switched, 26 runs; ``signoff sim signoff/elkhorn.toml search --corner tt``,
which found the committed codes) and are held for every corner. Centre and bandwidth are
those of the search. The search aims A and B at 44 MHz held, because the conversion bandwidth
runs a few percent above the held one and the corners and crossings spread it from about
-15% to +16% around tt. Setting C aims at 46.5 MHz held. Its fixed losses (inductor,
switches, off plates) already give 39.6 MHz with the R bank open, and R codes 1 and 2 give
43.1 MHz and 46.7 MHz at tt (the search's own runs at C 16, extracted macro). At ff,
1.98 V, -40 C, high R and C one R step was 3.0 MHz on the drawn core with schematic blocks
around it: R code 1 there held 37.48 MHz, under the 37.5 MHz limit, and R code 2 held
40.48 MHz (ac bench on the crossings' configuration, extracted core).
A 44 MHz target would pick R code 1. GAIN_LOW opens the
transconductor's degeneration segment in C alone.

======= ======== ======== ====== ====== ======== ============ ===============
Setting RF (GHz) IF (MHz) C code R code GAIN_LOW Centre (MHz) Bandwidth (MHz)
======= ======== ======== ====== ====== ======== ============ ===============
A       2.2      200      27     4      0        199.7        44.2
B       2.15     150      52     10     0        149.7        43.9
C       2.25     250      16     2      1        248.1        46.7
======= ======== ======== ====== ====== ======== ============ ===============

Each side of the transconductor carries ten 104 ohm res_high_po legs (10.4 ohm) from the
pair's source to a middle node, and a segment of ten more legs from there to the tail. A
W 800 nfet bypasses the segment in A and B; its on-resistance is 1.2 ohm at ss_cold and
1.7 ohm at ss_hot (schematic operating points), and it carries its side's DC current. In
C the segment is open, the degeneration doubles, and G falls by 2.44 dB to 2.90 dB over
the corners and crossings (gm bench, extracted macro, ``step_db``). The step is
degeneration and not current, so the quad's current moves by only 3% to 6% (the tail node
falls about 50 mV), and C's compression point rises with the step. An inverter in the
transconductor block, powered from VDD, turns GAIN_LOW into the bypass gates, so the
switches are on from reset.

4. Setting change
-----------------

A SETTING change reaches the banks and GAIN_LOW on the third CLK edge after it is sampled,
once two successive synchronized samples agree. The code pins leave the logic through
sky130_fd_sc_hd__buf_2 cells powered from VDD. A C-bank bit that turns off returns its
plate to within 50 mV of mid-rail through 10 kohm and the 5 kohm divider. The settling
time is the ``off_recovery_us`` line of the cbank bench in section 5 (drawn bank,
extracted), 0.80 us to 1.26 us over the corners against the project's 1.5 us. At the
change the tank's common mode dips and then rises for a few tens of nanoseconds
(``cm_dip_v`` of the tank bench). Setting B's window in the whole-circuit bench opens
115 ns after the change, before the plates have settled, so its margin is a bound for a
quick change, and the conversion run with its own operating point gives the settled
figure. The same holds for setting C's window, which opens 180 ns after a change from B
in which both SETTING bits move on one edge. A change from B (code 52) to C (code 16)
turns bits 5 and 2 off at once, and the cbank bench's recovery figure, with every bit
turning off together, bounds it.

5. Electrical characteristics
-----------------------------

The tables below come from ``make results``, which runs each bench of
signoff/elkhorn.toml at the five corners on the schematic and on the extracted macro. The
first table gives schematic, extracted and model figures side by side, the bench tables
the schematic figure, then the extracted one. Corners are tt (1.80 V, 27 C),
ss_hot (1.62 V, 85 C, high R and C), ss_cold (1.62 V, -40 C, high R and C), ff_cold
(1.98 V, -40 C, low R and C) and ff_hot (1.62 V, 85 C, low R and C). The limits are those
of the specification, held by ``signoff run signoff/elkhorn.toml`` on the extracted macro.

The noise figures are estimates: ngspice has no periodic noise analysis, so the held
figure from .noise is raised by 10 log(pi^2/4) = 3.92 dB for switching and by 3.01 dB for
the image. The row asks for it at tt. Isolation is the worst of 30 mismatch samples.

.. include:: results.rst

6. Model
--------

The model computes each setting's conversion gain as::

    CG = (2/pi) G h_in eta |Z(f_IF)| h_buf

where G is the pair's transconductance (the difference of the drain currents over the
differential gate voltage), h_in the input network's transfer from the pins to the gates,
eta the switching efficiency (the IF current over (2/pi) G h_in times the RF voltage at the
pins), Z one side's tank impedance and h_buf the IF buffer's gain. Because eta is defined
through G and h_in, the gain reduces to::

    CG = g_conv |Z(f_IF)| h_buf

where g_conv is the conversion transconductance that the switching deck measures (IF
current at the held tank nodes over the RF voltage at the pins). The gain therefore rests
on three decks alone: switching for g_conv, tank_lo for Z and ifbuf for h_buf. G and h_in
cancel in the gain and serve only to refer the third-order term to the input, for
compression and IIP3. Setting C runs the gm and switching decks a second time with
GAIN_LOW high and its five tones 75 MHz higher (RF 2.2 GHz to 2.3 GHz), so its g_conv,
G and third-order term carry its gain step. The tank is a parallel
RLC, \|Z\| = R / sqrt(1 + Q^2 (f/f0 - f0/f)^2), fitted through its impedance at three IF
tones of each setting; its f0 and f0/Q are the model's centre and bandwidth, and L and C
follow from R, f0 and Q. The noise figure is the held figure of the noise deck raised by
10 log(pi^2/4) for switching and 3 dB for the image, the same estimate as the noise bench.

Compression and IIP3 come from the conversion's third-order term. A two-tone staircase
gives g1, g3 and g5 of the IF current against the gate voltage, IIP3 is the input where
(3/4) \|g3\| A^2 equals g1, referred to the 100 ohm source through h_in and the pins'
transfer h_src, and a single tone of gate amplitude a sees the gain
1 + (3/4)(g3/g1) a^2 + (5/8)(g5/g1) a^4. Past the fitted polynomial's turning point the
gain is held, so the model never expands. Each side of the tank then carries two
limits. Over the supply the off R-bank pfets begin to conduct: the tank_lift deck holds
both tank nodes at the supply plus 0 V to 0.8 V with the quad held and reads the
current that they draw, and the model takes that current's fundamental over a sine of
the tank's peak off the drive through the side's impedance. Below the supply the side is
clipped at the quad's headroom, the drop below the supply at which the held G falls 1 dB;
it lies between 1.0 V and 1.5 V and does not bind below -8 dBm.

The model bench (``signoff sim signoff/elkhorn.toml model``) runs the block decks below
through signoff's header and netlist at the corner that it is given, evaluates the model
and runs one transistor conversion (the conv deck) at that corner. Its figure
``cg_error_db`` is the largest of the three settings' differences. The gm and switching decks
measure a current, so the tank nodes are held at VDD through ammeters instead of loaded by
the tank; the tank's own load is measured by tank_lo. The following table gives the block
decks and what each measures.

========= ================================================================ =============
Deck      Method                                                           Parameters
========= ================================================================ =============
gm        .ac at the five RF tones, quad held, tank nodes held at VDD      G, h_in, h_src
          through ammeters, in A and in C; .ac at 2.2 GHz with the tank
          nodes pulled 0 V to 1.8 V below VDD                              headroom
switching .tran with the LO running and the tank nodes held: five tones    g_conv, eta
          at -40 dBm, then two tones at -25 and -19 dBm, in A and in C     g1, g3, g5
tank_lo   .tran with the LO running and the RF quiet, a 20 uA test current Z, R, f0, Q
          at each of eight IF tones, 125 MHz to 300 MHz, in each setting
ifbuf     .ac with the quad held, IF out over tank into 1 pF               h_buf
noise     .noise with the quad held                                        held NF
========= ================================================================ =============

The model's figures are in the first table of section 5 (``make results``, model bench on
the extracted macro). Its conversion gain lies within 0.045 dB of the transistors' in all
three settings at every corner (row model_cg, at most 1 dB; worst at ss_hot), and setting
C's model gain is 6.67 dB at worst (ss_hot, project row model_gain_c, at least 5 dB). Its
fitted inductance is 40.0 nH to 40.1 nH against the 40 nH model. Before the tank_lift
deck the model's C P1dB at ff_hot read -5.02 dBm against the p1db bench's -9.19 dBm,
because C's tank there swings about 0.44 V over the supply at the bench's point. With
the pfets' current in the model it reads -9.66 dBm there, and -8.83 dBm at tt against
the bench's -8.87 dBm (model and p1db benches at tt and ff_hot, extracted macro, ``make
results``). Over the five corners the model's C P1dB lies within 0.48 dB of the bench's
and its P1dB over the settings 0.09 dB to 0.54 dB below the bench's (``make results``,
doc/results.rst). No row gates the model's P1dB. IIP3 on the model is -3.5 dBm at
ss_cold and 0.4 dBm at ff_hot in A, and -1.0 dBm to 2.2 dBm in C (stretch row iip3, at
least -5 dBm). With every degeneration leg at 1.04 kohm instead of 104 ohm (fault
degeneration_legs), the transistors' gain A at tt fell from 10.58 dB to -10.41 dB (conv,
extracted core) and the model's from 10.55 dB to -10.47 dB, in a model bench at tt on the
faulted copy's extraction made outside CI before the gain step and the macro were added.
CI runs the fault on the extracted macro twice: on the gm bench's row gm_a (the pair's
transconductance in A, at least 21 mS), and on the model's row model_gain_a.

``make curves`` runs the model bench at the five corners and evaluates each corner's model
over input level and IF (scripts/curves.py). The plots below are its output: the gain
change against the RF input, and the conversion gain against the IF with the transistors'
five tones of the same run as dots. Its tables are in doc/model_curves.rst.

.. image:: model_compression.png

.. image:: model_gain.png

7. Crossings
------------

``make crossings`` runs the ac, conv, p1db, gm, tank, cbank, startup, power, ifbuf,
model, lna, boost, chain_noise, chain_conv and chain_p1db benches on the extracted macro
at the five corners, at the eight crossings of ss devices with low R and C and ff
devices with high R and C, at both supply ends and both temperature ends, and at two
crossings of -40 C, 1.98 V and high R and C with tt and fs devices. Its generated report is doc/crossings.rst, with every row judged at
every corner and crossing and the misses listed. Over corners and crossings the
conversion gain stays at or above 6.11 dB (A), 1.79 dB (B) and 6.27 dB (C), all at ff,
1.62 V, 85 C, high R and C, the conversion bandwidth within 39.1 MHz to 53.1 MHz (A and
B) and 40.9 MHz to 57.6 MHz (C), C's held centre within 235.7 MHz to 261.8 MHz, the
-14 dBm tank peak at or under 0.342 V (ff_cold), the P1dB at or above -12.49 dBm
(tt devices, -40 C, 1.98 V, high R and C), the gain step within 2.44 dB to 2.90 dB, the held gains at or above 12.4 dB
(A), 7.8 dB (B) and 13.0 dB (C), the IF buffer's -3 dB frequency at or above 2.14 GHz
(ss_cold), and the model within 0.038 dB of the transistors' conversion gain. Two project
rows miss, both listed in signoff/pending: tank_balanced_a at the four crossings of ss
devices with low R and C (0.728 to 0.740 against 0.8), where the conversion bandwidth
stays within its limits (49.1 MHz to 53.1 MHz in A), and the stretch row bw_match3 (the
three settings' held bandwidths within 10% of their mean) at ss_hot (14.1%) and at the
two hot crossings of ff devices with high R and C (13.2% at 1.62 V, 11.2% at 1.98 V).

The receive top's benches (LNA schematic with its wire loads, extracted macro) run at
the five corners, the eight crossings above and two more: -40 C, 1.98 V and high R and
C with typical devices and with fast n-channel and slow p-channel devices, where the
constant-gm tail runs least current while the cold devices carry the most gain. Over
those fifteen points the LNA's S11 stays at or under -10.54 dB (ff_cold), its gain
within 18.29 dB (ff devices, 1.62 V, 85 C, high R and C) to 22.27 dB (ff_cold), its noise
figure at or under 3.93 dB (ss_hot), its input node's conductance at or above 17.97 mS,
its balance within 1.35 dB (ss devices, low R and C, 1.62 V, 85 C) and 0.92 degrees,
its common-gate Vds - Vdsat at or above 0.18 V, and its boost loop's gain at or under
-1.59 dB. The chain's gains stay at or above 24.52 dB (A), 20.41 dB (B) and 24.83 dB (C)
at ff devices, 1.62 V, 85 C, high R and C, and its input P1dB at or above -26.34 dBm
(ff devices, -40 C, 1.98 V, high R and C), and the LNA's start-up ratio is 1.000
everywhere. Every LNA and chain row holds at every corner and crossing.

8. Layout
---------

The whole mixer but its two inductors is one hard macro, elkhorn_macro, 522 um by 418 um
(217,960 um2, signoff's ``elkhorn_macro.area_um2``). layout/elkhorn_macro.tcl reads the
drawn core's GDS, draws the RF and LO input networks and the IF buffer from their own Tcl
files and joins them with straps. The RF network hangs below the core's VSS strap under
the transconductor, and each gate reaches its pin by a met1 trunk down the gap beside the
transconductor, 4.7 um wide. The IF buffer sits on the supply rail on the core's centre
line, and the LO network above it, turned over, so that its gate pins face the core. The
quad's gate pins lie under the tank straps, so each gate rises on met3 clear of the strap,
steps up to met5 and climbs past the buffer's side to the LO network. Both networks are a
2 by 2 array of 22.2 um MIM units a side, with the two sides mirrored, and the buffer's
followers sit in one row with dummies at both ends and its sinks, each six 40/1 units
mirrored from the core's tail on NB (1.9 mA at tt), in two rows above them. Each tank pin strap rises from the core's
tank strap to the top edge, 48.1 um wide on met5 and joined by met4 above the C banks,
and the tank pins OUTP and OUTN are labelled on met5 at that edge. The buffer taps each
strap on met3. The C-code pins leave at the bottom edge on met1 and the R-code pins at the
left edge, and a met4 riser at the left edge brings VSS up to the buffer's sinks. The
picture below is made by ``make layout-plot`` (scripts/plot_layout.py) from
build/layout/elkhorn_macro.gds.

.. image:: layout.png

The macro's pins are listed in the following table. Magic's abstract of the macro,
written with its inside hidden as obstruction, is build/layout/elkhorn_macro.lef.

===================== ====== ==================================================
Pin                   Layer  Place
===================== ====== ==================================================
VDD, VSS              met3   left edge, on the supply rail and the VSS strap
RFP, RFN              met4   bottom edge, the RF network's top plates
LOP, LON              met4   top edge, the LO network's top plates
IFP, IFN              met4   top edge, beside the tank pins
OUTP, OUTN            met5   top edge, to the inductors
C5 to C0, GAIN_LOW    met1   bottom edge
R4 to R0              met1   left edge
LOG_P, LOG_N          met5   inside, on the LO gate risers (held benches)
VB_LO                 met4   inside, on the LO bias line (held benches)
RFG_P, RFG_N          met1   inside, on the RF gate trunks (the model's gm deck)
===================== ====== ==================================================

The macro passes the PDK's KLayout deck and Magic's full rules, LVS matches and the
abstract passes signoff's lef check, in ``signoff run signoff/elkhorn_macro.toml``. Magic
extracts 2,139 MOSFET fingers, 142 MIM units, 130 resistors and 726 wiring capacitors;
scripts/merge_fingers.py merges the fingers into 127 devices. The core's layout script
computes each tank side's capacitor path from its drawn shapes: 0.072 ohm from the quad to
the bank, 0.065 ohm along the bank's OUT strap and 0.050 ohm for half the return between
the banks, 0.188 ohm a side against the 0.2 ohm budget. The macro's script computes the
run from the middle of each tank strap up to its pin, 0.056 ohm a side against the project
row's 0.1 ohm. These go into the extracted netlist as resistors. The script also gives the
bypass switches' drain and source straps, 0.036 ohm (P side) and 0.028 ohm (N side), which
the straps bench prints; they stay out of the extracted netlist, beside the switch's own
1.2 ohm to 1.7 ohm.

The drawn core alone measures 510 um by 277 um (141,449 um2) and keeps its own sign-off,
``signoff run signoff/elkhorn_core.toml``, with its held AC bench on its own extraction.

Magic counts the overlap of each MIM unit's met4 contact plate over its met3 bottom plate
as wiring capacitance (about 25 fF a unit), which the device model already holds. The
codes are searched on the extracted macro, so the signed-off centres include it; the
silicon centre may lie up to about 2.5% higher. The same extraction puts 0.187 pF
between each input network's input and gate nets on top of its 4 pF of MIM.

9. Response
-----------

The figure below shows the held IF response of the three settings at ss_cold, tt and
ff_hot, from the ac bench's raw files of ``signoff sim signoff/elkhorn.toml ac`` on the
extracted macro (``make ac-plot``), plotted by ``scripts/plot_ac.py``.

.. image:: ac_response.png

10. Design review
-----------------

The plan was read in a review outside the project (R1 to R10, and S1 and S2 from a
second reading). R11 to R20 came from runs at the crossings and from a reading of the
repair plan, and R21 to R25 from the model's block decks and the degeneration fault; the
model had no reading outside the project. R26 to R32 came from a fresh reading of the plan
for setting C and the drawn macro, and from reading the landed documents, R33 to R41
from a fresh reading of the plan for the receive front end and from reading what had
landed, and R42 to R48 from a fresh reading of the plan for the drawn receive top, a
.noise run with every generator printed and crossings held out from the project.
doc/design_review.rst keeps every finding with the run that covers it. Twenty-three
findings blocked a row, a figure or a required part. The following table gives
them with their fix in short.

==== ======================================================= ================================
Case Failing case                                            Fix and cover
==== ======================================================= ================================
R1   tail from a resistor at VDD, 7.2 mA at ss_hot, 1.62 V   constant-gm reference; conv
S1   staircase from -17 dBm hid a -16 dBm 1-dB point         reference at -40 dBm; p1db
R11  quad loads the tank at each LO crossing (75.5 MHz)      PMOS bleed, 0.18 um quad; tank
R14  A's first code read the same reversed                   bit-weight fault added; faults
R16  a 0.30 um quad starves its LO drive                     bleed as the lever; noise, conv
R17  50 MHz at tt puts ff_hot above 62.5 MHz                 search aims at 44 MHz held
R18  faults in the drawn core stop moving their rows         schematic and layout patched
R19  per-finger extraction overruns CI                       fingers merged; CI wall time
R21  switching efficiency from conversion over held gain     each factor from its own deck
R24  degeneration fault overfilled or shorted the layout     legs at a fixed pitch; faults
R26  held benches lose the quad gates inside the macro       gate nets as pins; held_gain rows
R27  the code search needs 26 AC runs with three settings    run limit 26; search_codes
R28  the tank-pin run breaks the 0.2 ohm strap budget        own 0.1 ohm row; straps bench
R29  setting C's tank peak reaches 0.45 V at ff_cold         gain step; tank_peak, gain_step
R33  chain noise formula read 3.9 dB for an ideal LNA        Friis in the mixer's convention
R34  single balun stage's poles 28 degrees apart             second stage, equal loads; lna
R35  no headroom for a quiet sink at ff_hot                  degenerated sink; lna_headroom
R37  LNA reference without start-up                          start-up branch; lna_startup
R38  one stage leaves the chain's estimate at 11.6 dB        two stages; chain_noise
R42  input capacitor's plates put S11 at -8.2 dB at tt       stacked MIM, gm boost; lna
R44  LO at RFIN judged without the receive macro's wiring    lo_rfin over 30 samples; planned
R47  chain P1dB under -28 dBm at -40 C, 1.98 V, high R       new crossings; chain_p1db
R48  LNA gain 16.92 dB at 85 C, 1.62 V, high R and C         replica bias; lna at crossings
==== ======================================================= ================================

doc/failures.rst keeps each design failure met with its cause and fix, and
doc/error_budget.rst gives the tank's budget over the corners, with the quad's switching
loss and the off plates' loss, and the runs that weighed the levers on the quad's loss.

11. Receive front end
---------------------

elkhorn_rx puts elkhorn_lna ahead of the mixer: a 50 ohm single-ended antenna port at
RFIN, a balun, and about 21 dB of gain into the mixer's RF pins, which lowers the receive
path's noise estimate from the mixer's own 11.9 dB to 12.6 dB to under 11 dB at tt. The
LNA follows the common-gate and common-source noise-cancelling balun of sections 5.8.1
and 5.8.3 of "CMOS Wide Tuning Gilbert Mixer with Controllable IF Bandwidth in Upcoming
RF Front End for Multi-Band Multi-Standard Applications" (J. Ren, 2022), and its
sections 6.1 to 6.3 place such an LNA ahead of the tunable mixer; here it has no
inductor.

A 22 pF input capacitor (elkhorn_lnacap, seven 28 um cap_mim_m3_1 units, each with a
cap_mim_m3_2 unit over it) couples RFIN to the input node. Its met3 and met5 plates are
on the pin, so the shared met4 plate on the input node sees no substrate. A common-gate
nfet (W 44, L 0.15, 1.1 mA) gives the non-inverting output on 650 ohm, and its gate is
driven in antiphase from the common-source cascode's source through 4.7 pF. That gm
boost raises the stage's effective transconductance about 1.7 times, so a narrow device
sets the input's real part near 50 ohm and the input node stays light. The input node's
current returns through a plain 540 ohm res_high_po, whose noise is a resistor's and
whose conductance counts towards the match. A common-source nfet (W 256, 6.6 mA) under a
cascode, its gate AC-coupled from the input node and biased on its own, gives the
inverting output on 117 ohm and cancels the common-gate device's channel noise at the
differential output. A differential pair (W 96 a side, 1.8 mA a side, 43 ohm of
degeneration a side and 167 ohm loads) on a tail current source takes the two outputs,
rejects their common mode and drives the mixer's pins with equal time constants. The
LNA's own constant-gm reference (elkhorn_lnabias, res_high_po, with a start-up branch)
runs its devices at the RF devices' inversion level, and every stage takes its current
from a replica at its own current density. The hand budget behind these sizes is the
LNA budget page (``make budget``).

============== ========= ==================================================================
Port           Direction Function
============== ========= ==================================================================
VDD, VSS       supply    elkhorn_lna: its supply (VDD_LNA in elkhorn_rx) and ground
RFIN           input     RF from a 50 ohm antenna, AC-coupled on chip
OUTP, OUTN     output    to the mixer's RFP and RFN; OUTP is in phase with RFIN
============== ========= ==================================================================

**Wire loads.** Until the LNA is drawn, every small-signal and transient bench of the
receive top carries its estimated plates and routes from one include
(benches/lna_wires.inc); the start-up bench, a slow supply ramp, runs without them. Each MIM unit's
plate is taken from Magic's extraction of one kit cap_mim_m3_1 cell (16.35 fF for the met3
bottom plate of a 28 um unit, 2.91 fF for its top plate) on the node that the netlist
gives it, and each route from Magic's nominal met2 to met5 rules (area and fringe to
substrate): 100 um of met5 from the RFIN pin, about 24 fF of plates and straps on the
input node
and 100 um of met4 from each output to the mixer's pin. The extraction of the drawn LNA
replaces the include.

The table below gives the LNA's and the chain's figures at the five corners, with the
LNA as a schematic with its wire loads and the mixer as the drawn macro's extraction,
from ``make crossings`` (doc/crossings.rst). The LNA figures come from the lna bench (.ac
at 2.15, 2.2 and 2.25 GHz with the mixer as the load and its quad held; .noise at each
setting's RF), the chain gains from chain_conv (each setting as its own transient from
the RFIN pin to IFP and IFN) and the chain's compression from chain_p1db (a staircase in
dBm available from 50 ohm, 2 dB a step, the 1 dB point taken from the -60 dBm step's
gain). The gain is from the RFIN pin's voltage to the mixer's differential pin voltage.
The input node's figures are the admittance at RFIN at 2.2 GHz less the input
capacitor's series impedance (taken from a copy of it in the same deck), so they hold the
devices, plates and routes behind the pin.

========================================= ============== ======= ======= ======= ======= =======
Figure                                    Limit          tt      ss_hot  ss_cold ff_cold ff_hot 
========================================= ============== ======= ======= ======= ======= =======
S11, worst of 2.15 to 2.25 GHz (dB)       at most -10    -11.89  -12.60  -12.72  -10.54  -11.18
LNA gain, worst setting (dB)              at least 17    20.70   19.33   20.04   22.27   19.34
LNA noise figure, worst setting (dB)      at most 5      3.61    3.93    3.70    3.28    3.76
Input node conductance (mS)               none           22.2    18.9    20.6    26.5    21.6
Input node capacitance (pF)               none           0.681   0.581   0.603   0.800   0.738
Balance, amplitude (dB)                   at most 1.5    0.43    0.68    0.48    0.35    0.69
Balance, phase from opposition (deg)      at most 15     0.46    0.92    0.44    0.51    0.48
Common-gate Vds - Vdsat (V)               at least 0.1   0.360   0.283   0.536   0.659   0.207
LNA current (mA)                          at most 12, tt 11.71   10.67   8.59    13.02   14.74
Boost loop gain, largest (dB)             at most 0      -4.56   -4.28   -5.19   -4.64   -3.74
Chain conversion gain A (dB)              at least 24    30.79   26.18   27.34   33.25   28.41
Chain conversion gain B (dB)              at least 19    26.25   22.26   23.21   28.57   24.09
Chain conversion gain C (dB)              at least 24    31.34   26.33   27.59   34.05   29.22
Chain input P1dB A (dBm)                  at least -28   -23.77  -23.16  -25.41  -24.87  -21.19
Chain input P1dB B (dBm)                  at least -28   -23.80  -23.24  -25.60  -24.97  -20.55
Chain input P1dB C (dBm)                  at least -28   -22.51  -21.93  -23.87  -23.30  -21.32
LNA's own drop at the chain's point (dB)  none           0.43    0.53    0.49    0.45    0.57
========================================= ============== ======= ======= ======= ======= =======

The ten project crossings of section 7 hold every LNA and chain row as well; their
figures are in doc/crossings.rst.

**Noise split.** The lna bench prints each group of noise generators' share of the LNA's
noise factor from the same .noise run as its noise figure (ngspice's summary point keeps
every generator's output noise), each share being the group's output noise power over
the antenna source's. The following table gives the split at tt.

========================================== ======== ======== ========
Group                                      A        B        C
========================================== ======== ======== ========
common-source device                       0.630    0.628    0.632
common-gate device and its load            0.231    0.231    0.232
sink resistor                              0.094    0.094    0.094
output pair, its loads, degeneration, tail 0.249    0.243    0.254
common-source load                         0.045    0.045    0.045
cascode                                    0.010    0.010    0.011
bias (reference, replicas, gate resistors) 0.023    0.023    0.023
mixer                                      0.003    0.003    0.003
noise factor F_L                           2.285    2.276    2.295
========================================== ======== ======== ========

At ss_hot, the noisiest corner, A's split reads 0.712, 0.272, 0.081, 0.304, 0.046, 0.018,
0.021 and 0.004 (F_L 2.458). The common-source device, whose share is gamma / (gm2 Rs)
with the kit's gamma near 1.7 at L 0.15, sets the noise figure at the current that the
LNA's 12 mA row leaves.

**Noise convention.** ngspice has no periodic noise analysis, so the chain's figure is an
estimate in the mixer's own convention. The chain's held noise factor is
``F_held = F_L + (F_H - 1) 2 / A^2``, with F_L the LNA's noise factor from its .noise
against 50 ohm (mixer as load), F_H the mixer's held noise factor against 100 ohm
differential, and A the voltage gain from the antenna's EMF to the mixer's differential
pins; the 2 refers the mixer's 100 ohm source to the antenna's 50 ohm. The estimate is
``NF = 10 log(F_held) + 3.92 dB + 3.01 dB``: 10 log(pi^2/4) for the quad's switching and
3.01 dB for the image. The LNA has no filter, so it amplifies the antenna's noise in the
image band (1.8 GHz for A) as much as in the signal band, and the 3.01 dB stands for the
chain as it does for the mixer alone. An ideal LNA ahead of a noiseless mixer therefore
reads 6.93 dB whatever its gain (tests/test_model.py). The chain_noise bench at tt (one
deck that runs the LNA's .noise and the mixer's held .noise) gives:

======= ======== ============== ================== ===== ================
Setting LNA F_L  LNA NF (dB)    mixer held NF (dB) A     chain NF (dB)
======= ======== ============== ================== ===== ================
A       2.285    3.59           4.92               5.25  10.80
B       2.276    3.57           5.69               5.37  10.85
C       2.295    3.61           5.55               5.35  10.87
======= ======== ============== ================== ===== ================

against the project's row of at most 11 dB at tt.

**Stability.** The gm boost closes a loop from the input node through the common-source
device, its cascode's source and the boost capacitor to the common-gate gate. The boost
bench breaks it in a copy of the LNA's netlist at the cascode's source, where the
capacitor's impedance is far above the driving 1/gm, drives it with a 1 V AC source and
reads the return from 1 kHz to 40 GHz. Its largest magnitude is -4.6 dB at tt (near
18 MHz, where the AC couplings and the unterminated input node meet) and -1.6 dB at
worst over the corners and crossings (ss devices, low R and C, 1.62 V, 85 C), and
-10.0 dB at 2.2 GHz at tt. Below unity at every frequency, the loop cannot oscillate
whatever its phase (row lna_boost_loop, at most 0 dB).

**Power and start-up.** The power bench at tt runs the receive top with the LNA on its
own source: the mixer 32.22 mW (the specification's row), the LNA 11.71 mA (row
lna_current, at most 12 mA) and the receive top 53.30 mW (row rx_power, at most 55 mW),
in A. The LNA draws 8.6 mA at ss_cold and 14.7 mA at ff_hot (lna bench). The startup
bench ramps the supply in 20 us and reads the LNA's current over its operating-point
value: 1.000 at every corner and crossing (row lna_startup, 0.95 to 1.05).

**LO at the antenna port.** The LO leaks back through the mixer's RF pins and the LNA to
RFIN. A radio's receiver spurious emissions at the antenna connector are limited to
-47 dBm from 1 GHz to 12.75 GHz (3GPP TS 36.101, "User Equipment (UE) radio transmission
and reception", section 7.9, spurious emissions), and no filter ahead of the LNA is
counted on. The project's row lo_at_rfin therefore allows at most -60 dBm at the RFIN pin
in each of 30 mismatch samples at tt. The lo_rfin bench runs the receive top in setting A
with the LO alone (2.0 GHz in every setting, 0 dBm available from 100 ohm differential)
and the antenna's 50 ohm without EMF, and gives the 2 GHz tone at the RFIN pin as power
delivered to 50 ohm. The figure holds the coupling of the extracted macro and of the LNA's
schematic with its wire loads only. Substrate coupling is not in it, because neither
netlist carries a substrate network.

The leak settles with a time constant of about 48 ns after the LO starts, so the bench
runs 200 ns at a 10 ps step and reads the last 20 LO periods. On the previous LNA at tt a
600 ns run moved the nominal figure by 0.71 dB and the worst sample's by 0.06 dB, and a
5 ps step moved them by 0.86 dB and 0.08 dB. The table below gives the figure with
nominal devices at the five corners and over the 30 samples at tt (lo_rfin bench,
``signoff sim`` with ``--samples 0`` and with the row's 30 samples).

=================================== ============== ============================
Run                                 Limit          LO at the RFIN pin (dBm)
=================================== ============== ============================
tt, nominal devices                 none           -133.4
ss_hot, nominal devices             none           -135.0
ss_cold, nominal devices            none           -133.4
ff_cold, nominal devices            none           -131.0
ff_hot, nominal devices             none           -133.7
tt, 30 mismatch samples, worst      at most -60    -117.9 (sample 23)
tt, 30 mismatch samples, median     none           -127.8
tt, 30 mismatch samples, lowest     none           -146.0
=================================== ============== ============================

The LO reaches the LNA's outputs as common mode, and the worst sample's leak stays about
58 dB under the row. The length and step checks above were not repeated on the present
LNA; a decibel on a figure this far under the row does not move the verdict.

**Model.** The model computes the chain's gain as the LNA block deck's gain from the pin
times the mixer model's conversion gain, its noise by the formula above, and its
compression from the mixer model with the LNA held linear. Its chain gain lies within
0.33 dB of chain_conv's at tt, ss_hot and ff_cold (row model_chain_gain, at most 1 dB at
every corner).

**Planted fault.** tests/faults/lna_cs_gate_node.patch couples the common-source gate
from the common-gate drain instead of the input node, so the common-gate device's noise
adds at the output instead of cancelling. The lna deck with the patch applied reads a
noise figure of 7.77 dB at tt and 6.74 dB to 8.83 dB over the five corners (row lna_nf,
at most 5 dB), and CI's faults check catches it on lna_nf.

**Budget.** The following table gives each budget line of the LNA's margin step against
its figure, LNA schematic with its wire loads, mixer extracted, from ``make crossings``
(the five corners and the ten project crossings). Six lines are missed after three
recorded attempts each (doc/failures.rst, failure 42); every row that they guard is
met.

======================================== ============= ================ ======================== =======
Budget line                              Budget        Row              Figure                   Budget
======================================== ============= ================ ======================== =======
LNA noise figure at tt                   3.5 dB        at most 5 dB     3.61 dB                  missed
LNA noise figure at the worst corner     4.3 dB        at most 5 dB     3.93 dB (ss_hot)         met
Chain noise estimate at tt, A, B, C      10.7 dB       at most 11 dB    10.80, 10.85, 10.87 dB   missed
LNA gain, corners and crossings          18.5 to 22 dB at least 17 dB   18.29 to 22.27 dB        missed
Chain gain A, C at the worst corner      25 dB         at least 24 dB   26.18, 26.33 dB (ss_hot) met
Chain gain B at the worst corner         20 dB         at least 19 dB   22.26 dB (ss_hot)        met
Chain P1dB, corners and crossings        -27.3 dBm     at least -28 dBm -26.34 dBm               met
LNA's drop at the chain's 1 dB point     0.55 dB       printed          0.62 dB                  missed
S11, corners and crossings               -11 dB        at most -10 dB   -10.54 dB (ff_cold)      missed
Input conductance, corners and crossings 17 mS         printed          17.97 mS                 met
Input node capacitance at tt             0.65 pF       printed          0.681 pF                 missed
LNA current at tt                        12 mA row     at most 12 mA    11.71 mA                 met
Receive top's power at tt                55 mW row     at most 55 mW    53.30 mW                 met
======================================== ============= ================ ======================== =======

12. Open items
--------------

signoff/pending lists what is not met. It holds the crossing case of section 7 that misses
the project's tank_balanced_a row (0.728 to 0.740 against 0.8 at ss devices with low R and
C, where the conversion bandwidth stays within its limits), the three-setting bandwidth
match, a stretch row that misses 10% at ss_hot (14.1%, extracted macro) and at two hot
crossings of ff devices with high R and C (13.2% and 11.2%), and three findings in the
PDK's files that the project cannot change. Every row of the LNA and the receive chain is
met at the five corners and the ten project crossings with the LNA as a schematic with
its estimated wire loads, and the LO at the RFIN pin is met over 30 mismatch samples at
tt. Six budget lines of the LNA's margin step are missed with their best figures stated
in section 11. The LNA is drawn in the next step, and the receive top becomes one hard
macro with its own configuration and the LO row on its extraction at the five corners;
signoff/pending lists both as not built.
