# elkhorn-downmix

elkhorn-downmix is a double-balanced Gilbert down-conversion mixer for the 2.2 GHz receive
path of a multi-band radio, designed at transistor level on the SKY130 PDK. Its IF load is a
parallel RLC tank per side whose capacitance and resistance are switched banks
(cap_mim_m3_1 with nfet_01v8 switches to ground, res_high_po with pfet_01v8 switches at
VDD), so one circuit holds a 50 MHz IF bandwidth at three centres. With LO 2.0 GHz,
setting A converts RF 2.2 GHz to 200 MHz, setting B RF 2.15 GHz to 150 MHz and setting C
RF 2.25 GHz to 250 MHz. Setting C's tank is left mostly to the inductor and the switches,
so its gain would run about 4 dB above A's (the plan's estimate); a degeneration segment in each side of the
transconductor, bypassed by an nfet switch in A and B and opened in C (GAIN_LOW), lowers
its transconductance by about 2.7 dB to keep its tank swing under the R bank's limit. One
fixed code per setting is found at the typical corner by a coarse-then-fine search and
held in the control logic. There is no per-die trim. The whole mixer but its two
inductors is one hard macro, elkhorn_macro (the RF and LO input networks, the core and the
IF buffer), drawn in Magic from the PDK's device generators, with the tank nets OUTP and
OUTN brought out as pins for the inductors. Every row is signed off on the macro's
extraction, and only the inductor model is simulated from a schematic.

The mixer is usable alone, from a 100 ohm differential RF source at RFP and RFN. For the
radio's 50 ohm single-ended antenna port it also has a receive top, elkhorn_rx
(ip/elkhorn_rx.spice): elkhorn_lna, an inductorless noise-cancelling balun LNA (a
common-gate stage that matches 50 ohm, its gate driven in antiphase from the
common-source stage for a gm boost, a common-source stage that cancels its noise and
gives the opposite phase, and a degenerated differential pair on a tail current source
into the mixer's pins, on its own constant-gm reference), takes RFIN in place of RFP and
RFN, with every other port of the mixer unchanged and the LNA on its own supply pin
VDD_LNA. It gives about 21 dB from the RFIN pin into the mixer's pins and brings the
chain's noise estimate under 11 dB at tt. The LNA is a schematic in this release,
simulated with the estimated plates and routes of its layout (benches/lna_wires.inc); it
is drawn in the next step.

```
                 VDD ─────────┬────────────────────────┬──────────
                        40 nH pi model           40 nH pi model        outside the macro
                              │ OUTP                   │ OUTN
  ╔═ elkhorn_macro ═══════════╪════════════════════════╪══════════════════════════════╗
  ║  R bank (res_high_po, pfet_01v8 switches at VDD)   x2                              ║
  ║  C bank (cap_mim_m3_1, nfet_01v8 switches to VSS)  x2  ──► IF buffer ──────────────╫──► IFP, IFN
  ║  switching quad ◄── LOG_P, LOG_N ◄── LO input network ◄────────────────────────────╫─── LOP, LON
  ║  PMOS bleed, 60% of each side's current past the quad                              ║
  ║  transconductor, gain step ◄── RFG_P, RFG_N ◄── RF input network ◄─────────────────╫─── RFP, RFN
  ║  tail mirror and constant-gm reference (res_high_po)                               ║
  ╚═════════════════════════▲══════════════════════════════════════════════════════════╝
                            │ C5 to C0, R4 to R0, GAIN_LOW
  CLK, RST_N, SETTING[1:0] ─► elkhorn_ctrl ─► SETTING_ERROR

  receive top elkhorn_rx: the mixer above, with the LNA's outputs on RFP and RFN

                  ┌─ elkhorn_lna (schematic) ────────────────────────────────────┐
  RFIN ──► 22 pF ─┼─► common gate, 650 ohm ◄── boost ──┐                         ┼──► RFP, RFN
  50 ohm,         │   └─► common source, cascode ──────┴─► pair, 43 ohm a side,  │
  stacked MIM     │   540 ohm sink            167 ohm loads, tail current source │
                  │   constant-gm reference, start-up and replicas ◄── VDD_LNA   │
                  └──────────────────────────────────────────────────────────────┘
```

## 1. Results

The following table gives the worst figure of each row of the specification over the five
corners tt, ss_hot, ss_cold, ff_cold and ff_hot, from `make results` (doc/results.rst) and
the whole `signoff run signoff/elkhorn.toml` of CI, which agree. The extracted column
simulates the drawn macro's Magic extraction (parallel fingers merged, strap resistances
from the drawn shapes added) with the inductor model, the only block that stays a
schematic; signoff's own table calls such a row "met on the schematic" because the
inductor model has no layout. The schematic column simulates every block from its
schematic with the codes found on the extracted macro, so its centres sit about 5%
higher. The model column is the Python model with its parameters from the block decks on
the extracted macro at the same corner (model bench). A row asked at tt gives its tt
figure.

| Row | Limit | Extracted macro, worst (corner) | Schematic, worst | Model, worst | Run |
|-----|-------|---------------------------------|------------------|--------------|-----|
| Conversion gain A | at least 5 dB | 6.75 dB (ss_hot) | 8.40 dB (ff_hot) | 6.72 dB (ss_hot) | conv, model |
| Conversion gain B | at least 0 dB | 2.58 dB (ss_hot) | 4.06 dB (ss_hot) | 2.57 dB (ss_hot) | conv, model |
| Conversion gain C, project row | at least 5 dB | 6.72 dB (ss_hot) | 8.23 dB (ff_hot) | 6.67 dB (ss_hot) | conv, model |
| IF centre A | 170 to 230 MHz | 189.2 to 211.4 MHz | 197.3 to 223.4 MHz | 189.2 to 211.3 MHz | ac, model |
| IF centre B | 127.5 to 172.5 MHz | 141.4 to 159.1 MHz | 145.7 to 165.4 MHz | 141.3 to 159.0 MHz | ac, model |
| IF centre C, project row | 212.5 to 287.5 MHz | 235.7 to 261.8 MHz | 249.1 to 281.5 MHz | 235.7 to 261.5 MHz | ac, model |
| IF bandwidth A, held | 37.5 to 62.5 MHz | 41.9 to 49.3 MHz | 42.5 to 51.1 MHz | | ac |
| IF bandwidth B, held | 37.5 to 62.5 MHz | 41.1 to 48.8 MHz | 41.2 to 49.7 MHz | | ac |
| IF bandwidth C, held, project row | 37.5 to 62.5 MHz | 44.6 to 52.2 MHz | 46.6 to 56.3 MHz | | ac |
| IF bandwidth A, conversion | 37.5 to 62.5 MHz | 43.0 to 51.0 MHz | 43.7 to 52.9 MHz | 43.7 to 50.9 MHz | conv, model |
| IF bandwidth B, conversion | 37.5 to 62.5 MHz | 41.3 to 51.4 MHz | 41.6 to 53.4 MHz | 41.9 to 50.0 MHz | conv, model |
| IF bandwidth C, conversion, project row | 37.5 to 62.5 MHz | 46.5 to 54.7 MHz | 48.9 to 58.7 MHz | 47.3 to 54.8 MHz | conv, model |
| Input 1-dB compression, all settings | at least -14 dBm | -12.38 dBm (ss_cold) | -12.96 dBm (ss_cold) | -12.87 dBm (ss_cold) | p1db, model |
| Input 1-dB compression C | at least -14 dBm | -9.95 dBm (ss_cold) | -10.65 dBm (ss_cold) | -10.28 dBm (ss_cold) | p1db, model |
| Tank peak over VDD at -14 dBm, project row | at most 0.45 V | 0.342 V (ff_cold) | 0.311 V (tt) | | p1db |
| Gain step, project row | 2 to 3.5 dB | 2.44 to 2.88 dB | 2.45 to 2.88 dB | | gm |
| Held gain A, B, C, project rows | at least 10, 5, 10 dB | 13.1, 8.51, 13.6 dB (ss_hot) | 14.0, 9.31, 14.4 dB (ss_hot) | | ac |
| LO-to-IF isolation, 30 samples | at least 40 dB | 60.6 dB (tt) | 62.4 dB (tt) | | iso |
| SSB noise figure A, estimate | at most 16 dB | 11.9 dB (tt) | 11.7 dB (tt) | 11.9 dB (tt) | noise, model |
| SSB noise figure B, estimate | at most 16 dB | 12.6 dB (tt) | 12.4 dB (tt) | 12.6 dB (tt) | noise, model |
| SSB noise figure C, estimate, project row | at most 16 dB | 12.5 dB (tt) | 12.3 dB (tt) | 12.5 dB (tt) | noise, model |
| Power at 1.8 V, all settings | at most 35 mW | 32.2 mW (tt) | 32.2 mW (tt) | | power |
| Whole circuit with its logic, margin | at least 0 dB | 1.65 dB (ss_hot) | 3.28 dB (ff_hot) | | main |
| Start-up after a 20 us ramp | 0.95 to 1.05 | 1.000 (every corner) | 1.000 (every corner) | | startup |
| Model against transistors, conversion gain, all settings | within 1 dB | 0.045 dB (ss_hot) | 0.038 dB (ss_cold) | | model |
| LNA S11 over 2.15 to 2.25 GHz, project row | at most -10 dB | -10.54 dB (ff_cold) | -10.50 dB (ff_cold) | | lna |
| LNA gain, RFIN pin to the mixer's pins, project row | at least 17 dB | 19.33 dB (ss_hot) | 20.40 dB (ff_hot) | | lna |
| LNA noise figure, project row | at most 5 dB | 3.93 dB (ss_hot) | 3.93 dB (ss_hot) | | lna |
| LNA balance from opposition, project rows | within 1.5 dB and 15 degrees | 0.69 dB (ff_hot), 0.92 degrees (ss_hot) | 0.62 dB (ff_hot), 1.49 degrees (ss_hot) | | lna |
| Common-gate Vds - Vdsat, project row | at least 0.1 V | 0.207 V (ff_hot) | 0.207 V (ff_hot) | | lna |
| LNA current at 1.8 V, project row | at most 12 mA at tt | 11.71 mA (tt) | 11.71 mA (tt) | | lna, power |
| Receive-top power at 1.8 V, project row | at most 55 mW at tt | 53.30 mW (tt) | | | power |
| LNA start-up after a 20 us ramp, project row | 0.95 to 1.05 | 1.000 (every corner) | | | startup |
| Chain conversion gain A, B, C, project rows | at least 24, 19, 24 dB | 26.18, 22.26, 26.33 dB (ss_hot) | 28.85 (ff_hot), 25.24 (ss_hot), 28.78 dB (ff_hot) | 26.27, 22.33, 26.00 dB (ss_hot) | chain_conv, model |
| Chain input P1dB, available from 50 ohm, project row | at least -28 dBm | -25.60 dBm (ss_cold) | -26.86 dBm (ss_cold) | | chain_p1db |
| Chain NF estimate A, B, C, project rows | at most 11 dB at tt | 10.80, 10.85, 10.87 dB (tt) | 10.72, 10.75, 10.77 dB (tt) | 10.80, 10.85, 10.90 dB (tt) | chain_noise, model |
| Model against chain_conv, chain gain, project row | within 1 dB | 0.329 dB (ss_hot) | 0.325 dB (ss_hot) | | model |
| LO at the RFIN pin, 30 samples, project row | at most -60 dBm at tt | -117.9 dBm (tt) | | | lo_rfin |
| LNA gm-boost loop gain, largest from 1 kHz to 40 GHz, project row | at most 0 dB | -3.74 dB (ff_hot) | -3.74 dB (ff_hot) | | boost |
| IIP3 on the model (stretch) | at least -5 dBm | | | -3.51 dBm (ss_cold) | model |
| Bandwidth match, A and B (stretch) | at most 10% | 5.1% (ss_hot) | 6.6% (ss_hot) | | ac |
| Bandwidth match, three settings (project stretch row) | at most 10% | 14.1% (ss_hot), missed | 18.9% (ss_hot), missed | | ac |

The model row compares the model on each view's block decks with that view's transistor
conversion at the same corner. The noise figure is an estimate from .noise with the quad
held switched, raised by 3.92 dB for switching and 3.01 dB for the image, and the model
takes the same estimate. The model's compression comes from a two-tone staircase of the
conversion with the tank nodes held, with the current that the off R-bank pfets draw once
the tank swings over the supply (tank_lift deck) and the quad's headroom below it. Over
the settings it lies 0.09 dB to 0.54 dB below the p1db bench's figure at the five corners,
and for C alone within 0.48 dB of it (ff_hot, -9.66 dBm against -9.18 dBm). A schematic
P1dB of -8 dBm in C at ff_hot is a bound, the top of the bench's staircase, where the gain
had not fallen 1 dB: the tables mark it "above -8".

The LNA is a schematic with its estimated wire loads in both columns of its rows; the
schematic column puts it ahead of the mixer's schematic, whose codes come from the
extracted macro. The chain's noise estimate is the Friis sum of the LNA's .noise against
50 ohm and the mixer's held .noise, raised by the same 3.92 dB and 3.01 dB (the
datasheet's section 11). The LNA's gm boost closes a loop through its input node; the
boost bench breaks it in a copy of the netlist and holds its gain under unity from 1 kHz
to 40 GHz (row lna_boost_loop), and the lo_rfin bench holds the LO at the RFIN pin under
-60 dBm over 30 mismatch samples at tt (row lo_at_rfin). Six budget lines of the LNA's
margin step (its noise figure at tt, the chain's noise estimate against 10.7 dB, its gain
window, its compression share, S11 against -11 dB and the input node against 0.65 pF)
are missed after three recorded attempts each, with every row that they guard met
(the datasheet's section 11, doc/failures.rst, failure 42).

The project's own rows hold as well on the extracted macro: the capacitor path's strap
resistance is 0.188 ohm a side (at most 0.2), the run from each tank node up to its pin
0.056 ohm a side (at most 0.1), the C-bank Ron times C 49.7 ps at ss_hot (at most 50), an
off-turning C-bank plate settles in 1.26 us at worst (at most 1.5 us), setting A's tank
keeps 0.81 of its resistance with the quad balanced (at least 0.8), the code pins stay
within 4 mV of the supply during the ramp (at most 50 mV), and the IF buffer keeps a gain
of 0.84 to 0.87 into 1 pF and a -3 dB frequency of 2.14 GHz or more (ifbuf bench, at
least 0.75 and 2 GHz). `make crossings` (doc/crossings.rst, extracted macro) runs the ac,
conv, p1db, gm, tank, cbank, startup, power, ifbuf, model, lna, boost, chain_noise,
chain_conv and chain_p1db benches at ten more crossings of the specification's ranges.
There the conversion bandwidth stays within 39.1 MHz to 53.1 MHz (A and B) and 40.9 MHz
to 57.6 MHz (C), the conversion gain at or above 6.11 dB (A), 1.79 dB (B) and 6.27 dB
(C), the mixer's P1dB at or above -12.49 dBm, the -14 dBm tank peak at or under 0.342 V,
the gain step between 2.44 dB and 2.90 dB, the held gains at or above 12.4 dB, 7.8 dB
and 13.0 dB, and the model within 0.038 dB of the transistors. The project's
tank_balanced_a row misses at the four crossings of ss devices with low R and C (0.728
to 0.740 against 0.8), and the three-setting bandwidth match misses 10% at ss_hot
(14.1%) and at two hot crossings of ff devices with high R and C (13.2% and 11.2%); both
are listed in signoff/pending. On the same crossings the receive top (LNA schematic with
its wire loads, extracted macro) holds every LNA and chain row: S11 at or under
-10.54 dB, the LNA's gain within 18.29 dB to 22.27 dB, its noise figure at or under
3.93 dB, the chain's gains at or above 24.52 dB (A), 20.41 dB (B) and 24.83 dB (C), its
input P1dB at or above -26.34 dBm, the boost loop at or under -1.59 dB and the LNA's
start-up ratio at 1.000 everywhere. Per-corner
figures are in the datasheet (doc/datasheet.rst). Rows not met and parts not built are
listed in signoff/pending, which CI prints.

The three settings and their codes, found by the code search at tt on the extracted macro
(26 AC runs with the quad held switched) and held for every corner:

| Setting | SETTING | RF | IF | C code | R code | GAIN_LOW | Centre, held | Bandwidth, held |
|---------|---------|----|----|--------|--------|----------|--------------|-----------------|
| A | 0 | 2.2 GHz | 200 MHz | 27 | 4 | 0 | 199.7 MHz | 44.2 MHz |
| B | 1 | 2.15 GHz | 150 MHz | 52 | 10 | 0 | 149.7 MHz | 43.9 MHz |
| C | 2 | 2.25 GHz | 250 MHz | 16 | 2 | 1 | 248.1 MHz | 46.7 MHz |

SETTING = 3 is reserved and raises SETTING_ERROR. In C, GAIN_LOW opens the gain step, a
segment of ten 104 ohm legs in series with each side's degeneration, which a W 800 nfet
bypasses in A and B (on-resistance 1.2 ohm at ss_cold and 1.7 ohm at ss_hot, schematic
operating points). Setting C at the five corners, schematic / extracted macro / model, from
`make results` (conv, ac, p1db, gm and model benches; the model on the extracted macro's
block decks):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|--------|-------|----|--------|---------|---------|--------|
| Conversion gain C (dB) | at least 5 | 10.47 / 10.40 / 10.35 | 8.96 / 6.72 / 6.67 | 9.76 / 7.34 / 7.30 | 9.53 / 11.62 / 11.60 | 8.23 / 9.74 / 9.72 |
| Centre C, held (MHz) | 212.5 to 287.5 | 264.3 / 248.1 / 247.9 | 249.1 / 235.7 / 235.7 | 249.6 / 236.0 / 236.0 | 281.5 / 261.8 / 261.5 | 280.4 / 261.1 / 260.8 |
| Bandwidth C, held (MHz) | 37.5 to 62.5 | 49.3 / 46.7 / - | 51.2 / 48.8 / - | 46.6 / 44.6 / - | 48.2 / 45.3 / - | 56.3 / 52.2 / - |
| Bandwidth C, conversion (MHz) | 37.5 to 62.5 | 52.0 / 49.2 / 49.6 | 53.8 / 51.0 / 52.1 | 48.9 / 46.5 / 47.7 | 50.1 / 47.4 / 47.3 | 58.7 / 54.7 / 54.8 |
| Input P1dB C (dBm) | at least -14 | -9.14 / -8.87 / -8.83 | -9.20 / -8.08 / -7.89 | -10.65 / -9.95 / -10.28 | -9.38 / -8.89 / -9.26 | above -8 / -9.18 / -9.66 |
| Tank peak C at -14 dBm (V) | at most 0.45 | 0.311 / 0.299 / - | 0.264 / 0.198 / - | 0.282 / 0.211 / - | 0.278 / 0.342 / - | 0.256 / 0.287 / - |
| Gain step (dB) | 2 to 3.5 | 2.70 / 2.68 / - | 2.58 / 2.57 / - | 2.65 / 2.64 / - | 2.88 / 2.88 / - | 2.45 / 2.44 / - |

A change into C reaches the banks and GAIN_LOW on the third CLK edge after it is sampled.
From B (code 52) to C (code 16) C-bank bits 5 and 2 turn off, and an off-turning plate
settles within 50 mV in 1.26 us at worst (cbank bench, extracted macro, every bit turning
off at once); the datasheet's section 4 gives the rest.

## 2. Commands

The required tools are the sign-off command `signoff` (installed on the machine; read
`signoff help`), ngspice 45, Icarus Verilog, Magic and Netgen, KLayout, OpenROAD-flow-scripts
with the sky130hd platform, Python 3 with numpy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that all that failed is on the pending list.

`make build` compiles the control logic, draws the core with Magic (layout/elkhorn_core.tcl,
which sources one Tcl file per block), then the macro around it (layout/elkhorn_macro.tcl,
which reads the core's GDS, sources the input networks' and the IF buffer's Tcl files and
writes the macro's GDS and its abstract), extracts both through `signoff extract` and
writes the netlists that the configurations simulate: Magic's extraction with its parallel
fingers merged and the strap resistances computed from the drawn shapes added
(scripts/merge_fingers.py). `make gds` draws the two GDS files alone. GDS, LEF, .mag
files and netlists stay under build/.

The whole circuit at the typical corner, with its control logic running in ngspice
through d_cosim, is run and its results printed by:

    make main

The tests (pytest, then `signoff run` on signoff/elkhorn_core.toml, signoff/elkhorn_macro.toml
and signoff/elkhorn.toml, the three at once) are run by:

    make check

`.ci/run` installs what it needs, builds from source and calls `make check`, and prints
its wall time and its CPU time (user and system of every process it waited for). Each
clean clone's run with an empty HOME on 8 cores, with its commit, wall time and CPU time
(printed from the LNA's margin step on):

| Commit | Wall time | CPU time | What it held |
|--------|-----------|----------|--------------|
| 82258cd | failed after about 20 minutes | not printed | doc/failures.rst, failure 31 |
| 9ea8a57 | 1,082 s | not printed | spec rows of signoff/elkhorn.toml 514 s, six planted faults 527 s |
| 1bb7c04 | 1,166 s | not printed | spec rows 558 s, six planted faults 566 s |
| fc12c2a | 1,321 s | not printed | the drawn macro with setting C |
| 78c0e51 | 2,391 s, over 30 minutes | not printed | the receive top: spec rows 1,129 s, seven planted faults 1,197 s, of which the model bench's fault ran its nine decks one after another at each corner |
| a52d193 | 1,714 s | not printed | the receive top, the model bench's decks four at a time: spec rows 1,204 s, seven planted faults 441 s |
| 1b6e327 | 1,674 s | not printed | the same circuit, pending rows for the LNA's layout: spec rows 1,127 s, seven planted faults 477 s |
| 51971eb | 1,224 s | 7,343 s | the LNA's margin step with its wire loads, the 30-sample LO row and the boost bench, longer transient steps: spec rows 780 s, seven planted faults 379 s |

signoff/elkhorn_core.toml and signoff/elkhorn_macro.toml run beside signoff/elkhorn.toml,
and all three ended in SIGNOFF PASS in each run that passed. A machine with two cores
would spend the same CPU time over two, about an hour of the 120 minutes that CI is
given (an estimate from the printed CPU time, not a run). signoff/pending holds the
project's listed crossing miss (tank_balanced_a at ss devices with low R and C), the
stretch three-setting bandwidth match, the LNA's layout and the receive top's hard macro
(not built), and three PDK findings, which signoff does not judge.

Other targets, outside CI: `make crossings` runs the benches (the LNA's lna, boost,
chain_noise, chain_conv, chain_p1db and startup among them) at the corners and the ten
crossings and writes doc/crossings.rst (27 minutes on 8 cores with the receive top's
benches), `make results` writes the schematic, extracted and model figures at the five
corners to doc/results.rst, `make curves` runs the model at the five corners and writes
its compression and gain curves (doc/model_curves.rst and two plots),
`make budget` writes the error budget (doc/error_budget.rst) and the LNA's hand budget
against the last `make crossings` (doc/lna_budget.rst), `make codes` repeats the code search on the extracted macro and
writes ip/codes.spice and rtl/elkhorn_codes.svh, `make layout-plot` and `make ac-plot`
draw the datasheet's pictures, and `make logic` and `make flow` run the control logic's
bench and its stock OpenROAD flow.

## 3. Layout of the repository

| Folder | Contents |
|--------|----------|
| ip/ | one SPICE subcircuit per block (the mixer's, the LNA with its reference and input capacitor, the receive top), the C bank's generator, the generated bank codes |
| layout/ | the macro's and the core's Magic Tcl scripts, one file per block, the extraction configuration |
| rtl/ | elkhorn_ctrl and its generated code table |
| tb/ | the control logic's self-checking bench and reset test |
| benches/ | ngspice decks of the sign-off benches, the LNA's estimated wire loads |
| elkhorn/ | raw-file reader, measurements, the benches' post-processing, the LNA's boost-loop bench and the model |
| scripts/ | error budget, code search, finger merge, crossings, results, model curves, logic bench, flow, plots |
| signoff/ | the three sign-off configurations, the locked limits, the pending list |
| crossings/ | the configuration of the crossings, which CI does not run |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheet, results, crossings, error budget, LNA budget, design review, design failures |

The design follows the tunable Gilbert mixer of "CMOS Wide Tuning Gilbert Mixer with
Controllable IF Bandwidth in Upcoming RF Front End for Multi-Band Multi-Standard
Applications" (J. Ren, doctoral dissertation, Wright State University, 2022), sections 2.3
and 3.1 to 3.2, and its LNA follows the noise-cancelling common-gate and common-source
balun of sections 5.8.1 and 5.8.3 and the LNA-mixer integration of sections 6.1 to 6.3.
