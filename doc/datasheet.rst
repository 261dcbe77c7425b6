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
sets the centre and a 5-bit res_high_po bank restores the bandwidth, so setting B, with
the larger capacitance, needs the smaller resistance and carries about 5 dB less gain. A
constant-gm reference sets the 12 mA tail so that the transconductance follows 1/R of the
same resistor kind as the degeneration. A PMOS bleed mirrored from the same reference
carries 60% of each side's current past the quad, so the quad's output conductance loads
the tank little while it switches. Source followers buffer the IF into 1 pF a side. The
architecture follows section 2.3 of "CMOS Wide Tuning Gilbert Mixer with Controllable IF
Bandwidth in Upcoming RF Front End for Multi-Band Multi-Standard Applications" (J. Ren,
2022), and the coarse-then-fine code search follows its sections 3.1 and 3.2.

The core (reference and tail mirror, transconductor, bleed, quad, both C banks and both R
banks) is drawn by layout/elkhorn_core.tcl from the PDK's device generators. Every row of
the specification is signed off on its Magic extraction, with parallel fingers merged and
the strap resistance computed from the drawn shapes added. The input networks, the IF
buffer, the inductor model and the control logic stay schematic.

2. Ports
--------

The ports are listed in the following table. Levels are for 1.8 V.

============== ========= ==================================================================
Port           Direction Function
============== ========= ==================================================================
VDD, VSS       supply    1.62 V to 1.98 V, -40 C to 85 C
RFP, RFN       input     RF, AC-coupled on chip, driven from 100 ohm differential
LOP, LON       input     LO, 0 dBm available from 100 ohm differential, AC-coupled
IFP, IFN       output    buffered IF, each loaded by 1 pF
CLK            input     control clock, 50 MHz
RST_N          input     asynchronous reset, active low, selects setting A
SETTING[1:0]   input     0 selects A, 1 selects B, 2 and 3 are reserved
SETTING_ERROR  output    high while a reserved setting is applied
============== ========= ==================================================================

3. Settings
-----------

The codes below were found by ``make codes`` at tt on the extracted core (AC runs with the
quad held switched) and are held for every corner. Centre and bandwidth are those of the
search. The search aims at 44 MHz held, because the conversion bandwidth runs a few
percent above the held one and the corners and crossings spread it from about -15% to
+16% around tt.

======= ======== ======== ====== ====== ============ ===============
Setting RF (GHz) IF (MHz) C code R code Centre (MHz) Bandwidth (MHz)
======= ======== ======== ====== ====== ============ ===============
A       2.2      200      27     4      200.8        44.3
B       2.15     150      52     10     150.2        43.9
======= ======== ======== ====== ====== ============ ===============

A SETTING change reaches the banks on the third CLK edge after it is sampled, once two
successive synchronized samples agree. The code pins leave the logic through
sky130_fd_sc_hd__buf_2 cells powered from VDD. A C-bank bit that turns off returns its
plate to within 50 mV of mid-rail through 10 kohm and the 5 kohm divider; the settling
time is the ``off_recovery_us`` line of the cbank bench in the results below (drawn bank,
extracted). At the change the tank's common mode dips and then rises for a few tens of
nanoseconds (``cm_dip_v`` of the tank bench). Setting B's window in the whole-circuit
bench opens 115 ns after the change, before the plates have settled, so its margin is a
bound for a quick change, and the conversion run with its own operating point gives the
settled figure.

4. Electrical characteristics
-----------------------------

The tables below come from ``make results``, which runs each bench of
signoff/elkhorn.toml at the five corners on the schematic and on the extracted core. Each
cell gives the schematic figure, then the extracted one. Corners are tt (1.80 V, 27 C),
ss_hot (1.62 V, 85 C, high R and C), ss_cold (1.62 V, -40 C, high R and C), ff_cold
(1.98 V, -40 C, low R and C) and ff_hot (1.62 V, 85 C, low R and C). The limits are those
of the specification, held by ``signoff run signoff/elkhorn.toml`` on the extracted core.

The noise figures are estimates: ngspice has no periodic noise analysis, so the held
figure from .noise is raised by 10 log(pi^2/4) = 3.92 dB for switching and by 3.01 dB for
the image. The row asks for it at tt. Isolation is the worst of 30 mismatch samples.

.. include:: results.rst

5. Crossings
------------

``make crossings`` runs the ac, conv, tank, cbank, startup and power benches on the
extracted core at the five corners and at the eight crossings of ss devices with low R and
C and ff devices with high R and C, at both supply ends and both temperature ends. Its
generated report is doc/crossings.rst, with every row judged at every crossing and the
misses listed.

6. Layout
---------

The core measures 510 um by 277 um (141,449 um2, signoff's ``elkhorn_core.area_um2``).
The C banks flank a centre column that holds, from the bottom, the reference and tail
mirror, the bleed, the transconductor, the drain channel and the quad; the R banks sit
above the C banks. A VSS strap on met3, met4 and met5 runs under the whole core and
carries each bank's switch return, and the C-bank code lines run under it on met2. Each
tank side reaches its C bank's OUT strap on met4 and met5. The picture below is made by
``make layout-plot`` (scripts/plot_layout.py) from build/layout/elkhorn_core.gds.

.. image:: layout.png

The core passes the PDK's KLayout deck and Magic's full rules, and LVS matches, in
``signoff run signoff/elkhorn_core.toml``. Magic extracts 1,849 MOSFET fingers, 126 MIM
units, 106 resistors and 571 wiring capacitors; scripts/merge_fingers.py merges the
fingers into 119 devices. The layout script computes each tank side's strap resistance
from its drawn shapes: 0.072 ohm from the quad to the bank, 0.065 ohm along the bank's OUT
strap and 0.050 ohm for half the return between the banks, 0.188 ohm a side against the
0.2 ohm budget. These go into the extracted netlist as resistors.

Magic counts the overlap of each MIM unit's met4 contact plate over its met3 bottom plate
as wiring capacitance (about 25 fF a unit), which the device model already holds. The
codes are searched on the extracted core, so the signed-off centres include it; the
silicon centre may lie up to about 2.5% higher.

7. Response
-----------

The figure below shows the held IF response of both settings at ss_cold, tt and ff_hot,
from the ac bench's raw files of ``signoff sim signoff/elkhorn.toml ac`` on the extracted
core, plotted by ``scripts/plot_ac.py``.

.. image:: ac_response.png

8. Design review
----------------

doc/design_review.rst holds every finding against the plan and the first circuit (R1 to
R20, S1, S2) with the run that covers it, and doc/failures.rst each design failure met
with its cause and fix. doc/error_budget.rst gives the tank's budget over the corners,
with the quad's switching loss and the off plates' loss, and the runs that weighed the
levers on the quad's loss.

9. Open items
-------------

The Python model (and so the rows on model agreement and IIP3), the IF buffer's own bench
and the degeneration fault are not built yet. signoff/pending lists each of them and the
crossing case of section 5 that misses a project row.
