.. ----------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ----------------------------------------------------------------------------

Design review
=============

1. Scope
--------

The plan was read against the specification and its locked limits in a review outside
the project. Every figure in its findings was an estimate until the run in the last column
was made. A second reading added cases S1 and S2. All
runs named here are schematic runs of ``signoff sim signoff/elkhorn.toml BENCH`` or of
the whole ``signoff run``, with first-cut transistors and estimated wire loads. Cases
R11 to R20 came from runs at crossings of the specification's ranges and from a reading of
the repair plan, and are covered on the drawn core's extraction unless the row says
otherwise. R21 to R25 came from the model's block decks and the degeneration fault, and are
covered on the extracted core. R26 to R30 came from a fresh reading of the plan for
setting C and the drawn macro, and R31 and R32 from reading the landed documents. From R26
on, every row is covered on the drawn macro's extraction, where only the inductor model
stays a schematic. R33 to R41 came from a fresh reading of the plan for the receive front
end and from reading what had landed (section 4); there the LNA is a schematic ahead of
the drawn macro. R42 to R48 came from a fresh reading of the plan for the drawn receive
top, a .noise run and crossings held out from the project (section 5); from the LNA's
margin step on, the LNA is a schematic with its estimated wire loads.

2. Findings
-----------

The table gives each finding with its failing case, its severity, the fix and the test
or run that covers it. Severity is "blocks" where a row failed, "margin" where a row kept
less than its budget and "minor" otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A tail referenced by a resistor from VDD falls to about 7.2 mA at ss_hot and
       1.62 V, which leaves setting A near 3.5 dB and B near -0.6 dB of conversion gain.
     - blocks
     - Constant-gm reference on res_high_po with a start-up device, 12 mA tail and 13 ohm
       degeneration, 3 dB of gain budget for ss_hot.
     - ``conv`` at ss_hot (schematic): setting A 6.66 dB, setting B 2.74 dB, against 5 dB
       and 0 dB. ``main`` and ``startup`` at every corner in ``signoff run``. The error
       budget's gain column gives 7.0 dB and 2.4 dB there.
   * - R2
     - C-bank switches with Ron C of 80 ps take 34% of the tank conductance in A, so the
       bandwidth follows Ron and not the R bank.
     - margin
     - Switches sized for 30 ps at tt, R bank computed from the full admittance.
     - ``cbank`` bench: 30.1 ps at tt, 47.5 ps at ss_hot. Error budget at every corner.
       ``ac`` at every corner.
   * - R3
     - At ff_cold the tank swings up to 0.47 V at -14 dBm, and an off R-bank pfet conducts
       backwards once its bank side rises about 0.45 V above VDD. Off C-bank plates held at
       a rail forward-bias or overstress.
     - margin
     - Constant-gm reference limits the gain spread, off C-bank plates held at VDD/2
       through 500 kohm.
     - ``p1db`` prints the tank peak over VDD at -14 dBm (project row ``tank_peak``, at
       most 0.45 V). ``cbank`` prints the off-plate extremes under a 0.45 V swing (row
       ``cbank_off_min``).
   * - R4
     - A skewed two-bit SETTING change from B to reserved 2 captures 00 and loads A.
     - minor
     - Two-flop synchronizer, codes updated only when two successive samples agree.
     - Logic bench (row ``logic_bench``) with skewed changes in both bit orders among all
       four values, and the co-simulation deck of the control logic.
   * - R5
     - Compression sweeps and isolation per setting cost 170 to 220 CPU-minutes.
     - margin
     - One staircase transient per setting, each setting's transient in one deck for
       ``conv`` and ``iso``, full sweeps as make targets on the model.
     - Two whole CI runs on a clean clone with an empty HOME: 1,221 s and 1,272 s of
       wall time and about 86 CPU-minutes each on 8 cores, the spec rows 552 s and 534 s
       and the six planted faults 579 s and 663 s of them, with the three settings in every transient bench. One ``conv`` run at
       tt on the extracted core, the three settings' transients, took 40 s of wall time
       on an otherwise idle machine.
   * - R6
     - The spread budget used narrower passive corners than the PDK.
     - minor
     - The error budget reads MIM area and edge terms, res_high_po sheet, head and
       temperature terms from the PDK's parameter files.
     - ``make budget`` (doc/error_budget.rst), and tests/test_error_budget.py, which holds
       the budget's corner values to figures typed in from the PDK's parameter files.
   * - R7
     - Buffer gain taken as 0.85 ignores body effect.
     - margin
     - Budget 0.79.
     - The ifbuf bench at every corner (rows ``ifbuf_gain``, at least 0.75, and
       ``ifbuf_bw``, at least 2 GHz), whose gain at each IF tone also feeds the model.
       Over the corners and crossings the gain is 0.844 to 0.878 in the three settings and
       the -3 dB frequency 2.03 GHz or more (``make results`` and ``make crossings``,
       extracted core).
   * - R8
     - The third-centre range was overstated.
     - minor
     - The plan claims 140 MHz to 240 MHz.
     - Error budget's last line. With the pi model's fixed series resistance the inductor
       alone sets R/(2 pi L) = 24.6 MHz at any centre, so the budget reaches 135 MHz to
       459 MHz with 50 MHz held. The plan's narrower claim stands.
   * - R9
     - Isolation budget ignored switch Ron at 2 GHz.
     - minor
     - 30 ps switches, budget 52 dB.
     - ``iso`` with 30 mismatch samples at tt: worst sample 69.2 dB.
   * - R10
     - Capacitance-only extraction hides series resistance in the banks.
     - margin
     - Straps of at most 0.2 ohm a side, carried as a wire load in elkhorn_core and as a
       term of the error budget.
     - The layout script computes each side's strap resistance from its drawn shapes
       (0.188 ohm a side) and the extracted netlist carries it as resistors. Row
       ``strap_resistance`` on the ``straps`` bench.
   * - S1
     - The compression staircase started at -17 dBm, so a true 1-dB point of -16 dBm
       was reported near -13.7 dBm and passed.
     - blocks
     - Each setting's staircase starts with a step at -40 dBm and the 1 dB drop is taken
       from that gain.
     - ``p1db`` bench. Test ``test_compression_from_small_signal_gain`` recovers a cubic
       response's -16 dBm point, and the old method is shown to report above -14.5 dBm.
   * - S2
     - Capacitance-only extraction sets every strap, via and VSS return to 0 ohm. A drawn
       path of 1.2 ohm a side puts bandwidth A near 63.5 MHz while the extracted run
       reports 60 MHz.
     - margin
     - The extracted netlist must carry the resistance of the tank, C-bank switch and VSS
       return nets, extracted or computed from the drawn geometry.
     - Tank strap 0.072 ohm, bank OUT strap 0.065 ohm and half the return 0.050 ohm a
       side, added to the extracted netlist by scripts/merge_fingers.py. Row
       ``strap_resistance`` (at most 0.2 ohm).

3. Review of the first circuit
------------------------------

The first circuit was run at crossings of the specification's ranges (R11 to R15), and its
repair plan was read with hand arithmetic (R16 to R20). The table follows the same form.
"Extracted" names a run on the drawn core's extraction with its fingers merged and its
strap resistance added.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The switching quad loads the tank at each LO crossing, so the conversion bandwidth
       reached 75.5 MHz (A) at ff, 1.62 V, 85 C, low R and C against 62.5 MHz.
     - blocks
     - A PMOS bleed mirrored from the reference carries 60% of each side's current past
       the quad, the quad's channel is 0.18 um, ff_hot is a locked corner, and the code
       search aims at 44 MHz held.
     - ``tank`` (setting A balanced over held 0.81 at tt, extracted), ``conv_bw_a`` and
       ``conv_bw_b`` at every corner (41.3 MHz to 51.6 MHz extracted), ``make crossings``
       (39.0 MHz to 53.6 MHz over every corner and crossing).
   * - R12
     - An off-turning C-bank plate took 25 us to 32 us to settle after a setting change.
     - margin
     - 10 kohm bias and 10 kohm divider legs, 65 uS per off bit in the error budget.
     - ``cbank_off_recovery`` at every corner on the drawn bank (1.02 us at tt), and the
       tank's common-mode excursion printed by ``tank``.
   * - R13
     - The co-simulated logic drove code pins to 1.8 V while VDD was still ramping.
     - minor
     - sky130_fd_sc_hd__buf_2 cells powered from VDD drive every pin.
     - ``pin_over_supply`` on ``main`` (10 uV at tt on the schematic, 1.8 mV at worst on
       the extracted core, make results).
   * - R14
     - Setting A's first code (30, 011110) reads the same reversed, so the bit-order fault
       could not fail.
     - blocks
     - A wrong bit weight is planted too (bit 4 typed as 6 units), in the generator and
       the layout script alike. The bit-order fault now patches the layout as well, and
       setting A's code found on the extracted core is 27 (011011).
     - Faults ``cbank_bit_weight`` and ``cbank_bit_order`` on ``centre_a``.
   * - R15
     - The start-up bench copied the pair and quad devices.
     - minor
     - The bench instantiates elkhorn_core with its input networks.
     - ``startup`` at every corner (ratio 1.000).
   * - R16
     - A 0.30 um quad starves its LO drive: the gate swing falls from 0.79 V to 0.47 V.
     - blocks
     - The bleed is the main lever; the quad takes only 0.18 um, which raised the gain
       0.3 dB at tt because its output resistance rose more than its drive fell.
     - Levers table in the error budget (``conv`` and ``ac`` at tt, schematic), ``noise``
       at tt.
   * - R17
     - With 50 MHz of conversion bandwidth at tt, ff_hot would read above 62.5 MHz.
     - blocks
     - The search aims at 44 MHz held, about 45 MHz of conversion bandwidth at tt.
     - ``search_codes`` at tt on the extracted core, ``make crossings``.
   * - R18
     - Faults in the drawn core stop moving their rows once every row runs on the
       extraction.
     - blocks
     - Each circuit fault patches the schematic and the layout script together, and its
       build redraws and re-extracts the core.
     - Fault entries with ``build = "make layout"``.
   * - R19
     - A per-finger extraction (1,869 fingers then) would make p1db and main overrun CI; conv
       alone ran for more than 10 minutes at tt.
     - blocks
     - scripts/merge_fingers.py merges the 1,849 fingers into 119 devices and keeps Magic's
       capacitance; signoff's ``extracted`` key checks that it matches the schematic.
     - ``pex`` on signoff/elkhorn_core.toml; conv takes 48 s and p1db 212 s at tt.
   * - R20
     - A 1 us recovery needs a stiffer mid-rail than the unbypassed 25 kohm divider.
     - margin
     - 10 kohm legs (90 uA a bank).
     - ``cbank_off_recovery`` and the error budget's Gplate column.
   * - R21
     - A switching efficiency taken as conversion over held gain makes the model agree
       with the transistors by construction.
     - blocks
     - Each factor comes from its own block deck: G and the input transfer with the quad
       held and the tank nodes held (gm), the IF current with the LO running and the tank
       nodes held (switching), the tank impedance with the LO running and no RF
       (tank_lo), the buffer gain (ifbuf). One conversion run is the comparison only.
     - ``model_cg`` at every corner; the degeneration fault moves ``model_gain_a`` and
       ``cg_a`` together.
   * - R22
     - The IF tone reader took 32 points a period, and with the tank nodes held the
       4.125 GHz sum product folded onto 125 MHz (10.0 mS instead of 17.9 mS).
     - margin
     - IF tones of the block decks are read at 1,024 points a period.
     - tests/test_model.py (a planted 4.125 GHz product).
   * - R23
     - The held pair's third-order term put the model's P1dB 2.2 dB under the
       transistors' at ss_cold.
     - margin
     - The two-tone staircase runs with the LO switching; the gain is held at its least
       value past the fitted polynomial's turning point.
     - ``model`` at ss_cold (-13.8 dBm against -13.2 dBm from p1db, extracted);
       doc/model_curves.rst.
   * - R24
     - The degeneration fault's 1.04 kohm legs either overfilled the centre column
       (L 17.07) or shrank the leg row under the pair's source risers (W 0.69), which
       shorted the inputs.
     - blocks
     - The legs sit at a fixed pitch; the drawn core is unchanged. The fault sizes every
       leg W 0.69 L 1.09 in the schematic and the layout script.
     - Faults ``degeneration_legs`` on ``cg_a`` and ``degeneration_legs_model`` on
       ``model_gain_a``.
   * - R25
     - The held headroom sweep (G 1 dB down as the tank nodes are pulled below the
       supply) never reached 1 dB within 1.4 V at ff_cold.
     - minor
     - The sweep runs to 1.8 V.
     - ``model`` at ff_cold (gm_headroom_v).
   * - R26
     - Once the LO network is inside the extracted macro, the held benches' sources on
       ``xdut.log_p`` and ``xdut.log_n`` drive new, unconnected nodes and leave the quad
       balanced, so the held figures are mismatch alone.
     - blocks
     - LOG_P, LOG_N and VB_LO (and the transconductor's gates RFG_P and RFG_N, for the
       model's gm deck) are labelled pins of elkhorn_macro, checked by LVS, and
       elkhorn_mixer joins them to nets of its own. Each setting's held gain has a floor.
     - Project rows ``held_gain_a`` (at least 10 dB), ``held_gain_b`` (5 dB) and
       ``held_gain_c`` (10 dB) on the ac bench at every corner. A what-if ac run at tt
       on the extracted macro with the holds moved to unconnected nodes read -49.4 dB,
       -56.0 dB and -45.2 dB, while its centre A still read 188.9 MHz, inside its limits
       (outside CI, before the buffer's sinks grew to six units).
   * - R27
     - With three settings the code search needs up to 26 AC runs (two shared coarse
       runs, then three C candidates, two coarse R runs and three R candidates a
       setting), over its limit of 24.
     - blocks
     - The run limit is 26, still a count.
     - ``search_codes`` at tt: the search on the extracted macro used 26 runs and found
       C 16, R 2 for setting C (248.1 MHz, 46.7 MHz held), equal to the committed codes
       (``signoff sim signoff/elkhorn.toml search --corner tt``).
   * - R28
     - The run from each tank node to an edge pin is in series with the inductor and
       adds R/(2 pi L), 4.0 MHz per ohm, in every setting, on top of the capacitor path's
       0.188 ohm of its 0.2 ohm budget.
     - blocks
     - Each tank pin strap rises from the core's tank strap to the top edge on met5,
       joined by met4 above the C banks, 48.1 um wide. The capacitor path keeps its
       0.2 ohm a side, and the pin run has its own limit of 0.1 ohm a side. The buffer's
       tap carries only gate current and is left out. Both go into the merged netlist as
       resistors.
     - ``strap_resistance`` (0.188 ohm) and ``tank_pin_resistance`` (0.056 ohm) on the
       straps bench, from layout/elkhorn_core.tcl and layout/elkhorn_macro.tcl.
   * - R29
     - Setting C's tank is about 400 ohm at ff_cold against A's 247 ohm, so it swings
       about 4 dB more; a run with C's codes and no gain step read a -14 dBm tank peak of
       0.450 V over VDD at ff_cold and 0.453 V at ss, 1.98 V, low R and C, -40 C.
     - blocks
     - A degeneration segment of ten 104 ohm legs a side, bypassed by a W 800 nfet in A
       and B and opened in C (GAIN_LOW), lowers C's transconductance by 2.44 dB to
       2.90 dB over corners and crossings (gm bench, extracted macro). The quad's current falls
       3% to 6% in C, because the tail node drops about 50 mV (schematic sizing runs).
     - ``tank_peak`` (p1db, all three settings) at every corner and crossing, worst
       0.342 V at ff_cold (extracted macro, make results and make crossings); C's P1dB is
       -9.97 dBm at worst (ss_cold). The project row ``gain_step`` (gm bench)
       holds the step between 2 dB and 3.5 dB at every corner, and the fault
       ``gain_step_gate`` plants a bypass that never opens.
   * - R30
     - A 44 MHz held target picks C's R code 1 and leaves about 37.3 MHz at ff,
       1.98 V, -40 C, high R and C, where one R step is only 2.9 MHz.
     - margin
     - Each setting takes its own target from its own spread: 46.5 MHz held for C,
       which picks R code 2.
     - ``bw_c`` and ``conv_bw_c`` at every corner, and make crossings: C's held
       bandwidth spans 40.3 MHz to 53.0 MHz and its conversion bandwidth 40.9 MHz to
       57.6 MHz over corners and crossings (extracted macro), the lowest of each at that
       crossing. An earlier ac run there with C's R code 1 read 37.48 MHz held, under the
       37.5 MHz limit (ac bench on the crossings' configuration, extracted core, outside
       CI).
   * - R31
     - With eta defined through G and h_in, the model's gain reduces to g_conv ``|Z|`` h_buf,
       so G and h_in cancel and serve only the referral of the third-order term.
     - minor
     - The datasheet's model section states the reduced equation and the deck behind
       each factor.
     - Reading the datasheet (doc/datasheet.rst), section 6.
   * - R32
     - R5 quoted a first CI run of 3 minutes 54 seconds, R7 said the buffer's bench was
       not run, and failure 2 called the plate recovery open after failure 7 had fixed it.
     - minor
     - Each row names its current run and figure.
     - Reading this table and doc/failures.rst.

4. Review of the receive front end
----------------------------------

R33 to R37 came from a fresh reading of the plan for the LNA and the receive top, R38
from what-if runs behind that plan, and R39 to R41 from reading what had landed. The LNA
is a schematic and the mixer behind it the drawn macro's extraction; every run named here
is ``signoff sim signoff/elkhorn.toml BENCH`` on that configuration unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R33
     - The first chain formula folded the LNA's output noise by pi^2/4 while the mixer's
       own estimate gives its source pi^2/2, so an ideal LNA ahead of a noiseless mixer
       read 3.9 dB, under the 6.93 dB that the same convention gives the source alone.
     - blocks
     - The chain's held noise factor by Friis, F_L + (F_H - 1) 2 / A^2 with A the gain
       from the antenna EMF to the mixer's pins, raised by 3.92 dB and 3.01 dB as the
       mixer's estimate is, in the chain_noise deck and in the model alike.
     - Tests ``test_chain_noise_of_an_ideal_lna_and_a_noiseless_mixer`` (F_L = F_H = 1
       gives 6.93 dB for any A) and ``test_chain_noise_of_a_known_case``
       (tests/test_model.py), and chain_noise at tt:
       10.94 dB (A), 10.98 dB (B) and 10.99 dB (C) against 11 dB.
   * - R34
     - A single balun stage with 300 ohm and 100 ohm loads and 0.3 pF on each puts its
       output poles 28 degrees apart against the 15 degree balance row.
     - blocks
     - The balun drives a light node, and a second stage, a differential pair with equal
       loads, drives the mixer's pins. Since the margin step the balun's loads are
       650 ohm and 117 ohm and the pair's 167 ohm, on a tail current source that rejects
       the first stage's common mode.
     - lna at the five corners and the ten project crossings (``make crossings``):
       balance within 1.35 dB and 0.92 degrees (rows lna_balance_db and
       lna_balance_deg).
   * - R35
     - At ff_hot and 1.62 V a constant-gm bias runs about 1.44 times its tt current, so
       a resistive common-gate load leaves the common-gate device and a quiet sink no
       headroom.
     - blocks
     - The common-source gate AC-coupled from the input node and biased on its own, and a
       row on the common-gate device's Vds - Vdsat. Since the margin step the sink is a
       plain 540 ohm res_high_po and the common-gate replica sits on 21 units of it, so
       the input node sits at I R and the gm-boosted common-gate device runs 1.1 mA.
     - lna at the five corners and the ten project crossings: Vds - Vdsat 0.207 V at
       worst over the corners (ff_hot) and 0.180 V over the crossings (row lna_headroom,
       at least 0.1 V); the lna bench's noise split gives the sink's share of the noise
       factor (0.094 at tt).
   * - R36
     - The LNA's current lies outside the specification's power row, which describes the
       mixer.
     - margin
     - The LNA runs from its own source in the power bench, which prints the mixer's
       figure for the specification's row and the receive top's beside it.
     - power at tt: the mixer 32.22 mW (row power), the LNA 11.71 mA (row lna_current,
       at most 12 mA) and the receive top 53.30 mW (row rx_power, at most 55 mW).
   * - R37
     - A constant-gm reference has a zero-current state, and benches that start from an
       operating point hide it.
     - blocks
     - Start-up devices MS1 to MS3 pull the reference's PMOS gate down while its NMOS gate
       is low, as in the mixer's tail reference.
     - startup at the five corners and the ten project crossings: the LNA's current 20 us
       after the supply ramp over its operating-point value, 1.000 (row lna_startup, 0.95
       to 1.05).
   * - R38
     - A single balun stage gives about 8 dB from the EMF and leaves the chain's estimate
       at 11.6 dB, no lower than the mixer's own 11.7 dB.
     - blocks
     - Two stages: about 21 dB from the RFIN pin (14 dB from the EMF) with an LNA
       noise figure near 3.6 dB at tt since the margin step.
     - lna and chain_noise at the corners and crossings: LNA gain 18.29 dB to 22.27 dB,
       noise figure 3.28 dB to 3.93 dB over the corners, chain estimate 10.87 dB at worst
       at tt; chain_p1db at least -26.34 dBm (row chain_p1db, at least -28 dBm).
   * - R39
     - The degeneration fault reran conv at every corner and took half of CI's faults
       time.
     - margin
     - Rows gm_a, gm_b and gm_c on the gm bench's transconductance (at least 21, 20 and
       16 mS), which the degeneration fault moves; the fault now names gm_a, and the
       model fault stays on the model.
     - The faults check in CI: degeneration_legs fails spec:gm_a.
   * - R40
     - A P1dB at the top of the staircase, where the gain had not fallen 1 dB, was printed
       as a figure.
     - minor
     - The README and doc/results.rst mark such a figure as a bound ("above"), as the
       bench's note does.
     - Reading the README and doc/results.rst.
   * - R41
     - The README gave one CI run's time.
     - minor
     - The README states each clean-clone CI run's wall time with its commit.
     - Reading the README.

5. Review of the drawn macro, the first LNA and the LNA's margin step
---------------------------------------------------------------------

R42 to R45 came from a fresh reading of the plan for the drawn receive top, working by
hand from the plan and the landed netlists, R46 from a .noise run with every generator
printed, and R47 and R48 from crossings held out from the project. Here the LNA is a
schematic with its estimated wire loads (benches/lna_wires.inc) ahead of the drawn
macro's extraction, and every run named is ``signoff sim`` of the bench on the
crossings configuration (the five corners and the ten project crossings) unless the row
says otherwise. The parts that come with the drawn LNA and the receive macro are planned
and listed in signoff/pending as not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R42
     - The input capacitor's met3 plates, on the input node, bring it to about 0.78 pF,
       where no input conductance reaches -11 dB at 2.25 GHz. With the plates and routes
       estimated, the landed LNA read S11 of -8.19 dB at tt (doc/failures.rst, failure 39).
     - blocks
     - Wire loads in one include until the LNA is drawn; a stacked input capacitor whose
       met3 plates sit on the pin; a gm-boosted common-gate stage, so the match needs a
       narrow device (failure 41); the input node's conductance and capacitance printed.
     - lna: S11 -10.54 dB at worst (ff_cold), node conductance at least 17.97 mS
       (ff devices, 1.62 V, 85 C, high R and C), node capacitance 0.681 pF at tt (budget
       0.65 pF, missed, failure 42). The drawn part: the same figures on the LNA's
       extraction, planned with the drawing.
   * - R43
     - The noise levers spend the chain's compression margin, because the LNA has lost
       0.53 dB to 0.59 dB of its own at the chain's 1 dB point.
     - margin
     - The LNA's own compression at the chain's point printed (lna_drop_db); the output
       pair degenerated by 43 ohm a side on a tail current source; each lever costed in
       doc/lna_budget.rst.
     - chain_p1db: chain P1dB at least -26.34 dBm at every corner and crossing (row
       -28 dBm, budget -27.3 dBm), the LNA's own drop at most 0.62 dB (budget 0.55 dB,
       missed at 1.62 V, failure 42).
   * - R44
     - The LO at RFIN was to be judged without the receive macro's wiring.
     - blocks the figure
     - The LO deck runs one setting; 30 mismatch samples at tt now, on the schematic LNA;
       the receive macro's extraction at five corners with the drawing.
     - lo_rfin over 30 samples at tt: -117.9 dBm at worst (row lo_at_rfin, at most
       -60 dBm). The receive macro's run is planned with the drawing.
   * - R45
     - The CI account left out about 1,200 CPU seconds, and the LNA fault would stop
       reaching a bench once the LNA is drawn.
     - margin
     - Longer transient steps where the figures hold, shorter staircases, chain_conv at
       20 ps without the LO figure that lo_rfin now carries, .ci/run printing its wall
       time and CPU seconds. The fault's layout patch comes with the drawing.
     - CI's printed times in the README (doc/failures.rst, failure 38).
   * - R46
     - A fifth of the LNA's excess noise was the cancelling residue and the output pair.
     - margin
     - The lna bench prints each group's share of the noise factor at each setting's RF;
       the output pair's share and the cancelling residue were cut with the redesign.
     - lna at tt, setting A: common source 0.63, common gate and its load 0.23, sink
       0.09, output pair 0.25 (0.26 on the landed LNA, 0.32 with its wire loads),
       common-source load 0.05.
   * - R47
     - The chain compressed before -28 dBm at -40 C, 1.98 V and high R.
     - blocks a row
     - make crossings adds -40 C, 1.98 V, high R and C with typical and fast n-channel
       devices, and runs chain_p1db there; the LNA's gain spread was cut (failure 40).
     - chain_p1db: -25.93 dBm (typical) and -25.91 dBm (fast n, slow p) at the new
       crossings, -26.34 dBm at ff devices there.
   * - R48
     - The LNA's gain fell to 16.92 dB at 85 C, 1.62 V and high R and C.
     - blocks a row
     - The reference and the replicas of failure 40; gain budget 18.5 dB to 22 dB.
     - lna: gain 18.29 dB to 22.27 dB over the corners and crossings (budget missed,
       failure 42); six crossings run outside the project (sf, fs and tt devices at
       85 C, 1.62 V, high R and C; ss and sf at -40 C, 1.98 V, low R and C; ff at 85 C,
       1.62 V, low R and C) read 19.14 dB to 22.13 dB.
