# elkhorn-downmix

elkhorn-downmix is a double-balanced Gilbert down-conversion mixer for the 2.2 GHz receive
path of a multi-band radio, designed at transistor level on the SKY130 PDK. Its IF load is a
parallel RLC tank per side whose capacitance and resistance are switched banks
(cap_mim_m3_1 with nfet_01v8 switches to ground, res_high_po with pfet_01v8 switches at
VDD), so one circuit holds a 50 MHz IF bandwidth at three centres. With LO 2.0 GHz,
setting A converts RF 2.2 GHz to 200 MHz, setting B RF 2.15 GHz to 150 MHz and setting C
RF 2.25 GHz to 250 MHz. Setting C's tank is left mostly to the inductor and the switches,
so its gain would run about 4 dB above A's; a degeneration segment in each side of the
transconductor, bypassed by an nfet switch in A and B and opened in C (GAIN_LOW), lowers
its transconductance by about 2.7 dB to keep its tank swing under the R bank's limit. One
fixed code per setting is found at the typical corner by a coarse-then-fine search and
held in the control logic. There is no per-die trim. The core is drawn in Magic from the
PDK's device generators and signed off on its extraction.

```
                 VDD ─────────┬────────────────────────┬──────────
                        40 nH pi model           40 nH pi model        outside core
                              │ outp                   │ outn
  ╔═══════════════════════════╪════════════════════════╪════════════════╗
  ║  R bank (res_high_po, pfet_01v8 switches at VDD)   x2               ║
  ║  C bank (cap_mim_m3_1, nfet_01v8 switches to VSS)  x2               ║──► IF buffer ──► IFP, IFN
  ║  switching quad ◄── log_p, log_n ◄───── LO input network ◄── LOP, LON
  ║  PMOS bleed, 60% of each side's current past the quad               ║
  ║  transconductor, gain step ◄── rfg_p, rfg_n ◄── RF input network ◄── RFP, RFN
  ║  tail mirror and constant-gm reference (res_high_po)                ║
  ╚═════════════════════════▲═══════════════════════════════════════════╝
                            │ C_CODE[5:0], R_CODE[4:0], GAIN_LOW
  CLK, RST_N, SETTING[1:0] ─► elkhorn_ctrl ─► SETTING_ERROR
```

## 1. Results

The following table gives the worst figure of each row of the specification over the five
corners tt, ss_hot, ss_cold, ff_cold and ff_hot, from `make results` (doc/results.rst) and
the whole `signoff run signoff/elkhorn.toml` of CI, which agree. The extracted column
simulates the drawn core's Magic extraction (parallel fingers merged, strap resistance from
the drawn shapes added) with the blocks around the core (input networks, inductor model,
IF buffer, control logic) as schematics; signoff's own table calls such a row "met on the
schematic" because those blocks have no layout. The schematic column uses the core's
schematic with the codes found on the extracted core, so its centres sit about 4% higher.
The model column is the Python model with its parameters from the block decks on the
extracted core at the same corner (model bench).

| Row | Limit | Extracted, worst (corner) | Schematic, worst | Model, worst | Run |
|-----|-------|---------------------------|------------------|--------------|-----|
| Conversion gain A | at least 5 dB | 7.56 dB (ss_hot) | 8.89 dB (ff_hot) | 7.54 dB (ss_hot) | conv, model |
| Conversion gain B | at least 0 dB | 3.32 dB (ss_hot) | 4.52 dB (ss_hot) | 3.30 dB (ss_hot) | conv, model |
| IF centre A | 170 to 230 MHz | 190.1 to 212.8 MHz | 197.3 to 223.4 MHz | 190.2 to 212.8 MHz | ac, model |
| IF centre B | 127.5 to 172.5 MHz | 141.8 to 159.6 MHz | 145.7 to 165.4 MHz | 141.8 to 159.6 MHz | ac, model |
| IF bandwidth A, held | 37.5 to 62.5 MHz | 42.0 to 49.6 MHz | 42.5 to 51.2 MHz | | ac |
| IF bandwidth B, held | 37.5 to 62.5 MHz | 41.0 to 48.8 MHz | 41.2 to 49.8 MHz | | ac |
| IF bandwidth A, conversion | 37.5 to 62.5 MHz | 43.1 to 51.4 MHz | 43.7 to 53.0 MHz | 43.8 to 51.4 MHz | conv, model |
| IF bandwidth B, conversion | 37.5 to 62.5 MHz | 41.3 to 51.6 MHz | 41.6 to 53.4 MHz | 41.9 to 50.1 MHz | conv, model |
| Input 1-dB compression | at least -14 dBm | -13.18 dBm (ss_cold) | -13.62 dBm (ss_cold) | -13.77 dBm (ss_cold) | p1db, model |
| LO-to-IF isolation, 30 samples | at least 40 dB | 61.4 dB (tt, sample 22) | 66.7 dB (tt) | | iso |
| SSB noise figure A, estimate | at most 16 dB | 11.6 dB (tt) | 11.6 dB (tt) | 11.6 dB (tt) | noise, model |
| SSB noise figure B, estimate | at most 16 dB | 12.4 dB (tt) | 12.3 dB (tt) | 12.4 dB (tt) | noise, model |
| Power at 1.8 V | at most 35 mW | 31.1 mW (tt) | 31.1 mW (tt) | | power |
| Whole circuit with its logic, margin | at least 0 dB | 2.58 dB (ss_hot) | 3.90 dB (ff_hot) | | main |
| Start-up after a 20 us ramp | 0.95 to 1.05 | 1.000 (every corner) | 1.000 (every corner) | | startup |
| Model against transistors, conversion gain | within 1 dB | 0.029 dB (tt) | 0.024 dB (ss_hot) | | model |
| IIP3 on the model (stretch) | at least -5 dBm | | | -4.44 dBm (ss_cold) | model |
| Bandwidth match (stretch) | at most 10% | 5.6% (ss_hot) | 6.6% (ss_hot) | | ac |

The model row compares the model on each view's block decks with that view's transistor
conversion at the same corner. The noise figure is an estimate from .noise with the quad
held switched, raised by 3.92 dB for switching and 3.01 dB for the image, and the model
takes the same estimate. The model's compression comes from a two-tone staircase of the
conversion with the tank nodes held, and lies within 0.71 dB of the p1db bench's figure
(below it at four corners, 0.15 dB above it at ff_hot).

The project's own rows hold as well on the extracted core: the strap resistance is
0.188 ohm a side (at most 0.2), the C-bank Ron times C 49.7 ps at ss_hot (at most 50), an
off-turning C-bank plate settles in 1.26 us at worst (at most 1.5 us), setting A's tank
keeps 0.81 of its resistance with the quad balanced (at least 0.8), and the code pins stay
within 2 mV of the supply during the ramp. `make crossings` (doc/crossings.rst) runs the
short benches at eight more crossings of the specification's ranges; the conversion
bandwidth stays within 39.0 MHz to 53.6 MHz and the conversion gain at or above 6.88 dB (A)
and 2.47 dB (B) there, with the model within 0.03 dB of the transistors. The IF buffer
keeps a gain of 0.85 to 0.87 into 1 pF and a -3 dB frequency of 2.03 GHz or more (ifbuf
bench, extracted core, project rows of at least 0.75 and 2 GHz). Per-corner figures are in
the datasheet (doc/datasheet.rst). Rows not met and parts not built are listed in
signoff/pending, which CI prints.

## 2. Commands

The required tools are the sign-off command `signoff` (installed on the machine; read
`signoff help`), ngspice 45, Icarus Verilog, Magic and Netgen, KLayout, OpenROAD-flow-scripts
with the sky130hd platform, Python 3 with numpy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that all that failed is on the pending list.

`make build` compiles the control logic, draws the core with Magic (layout/elkhorn_core.tcl,
which sources one Tcl file per block), extracts it through `signoff extract` and writes the
netlist that both configurations simulate: Magic's extraction with its parallel fingers
merged and the strap resistance computed from the drawn shapes added
(scripts/merge_fingers.py). GDS, .mag files and netlists stay under build/.

The whole circuit at the typical corner, with its control logic running in ngspice
through d_cosim, is run and its results printed by:

    make main

The tests (pytest, then `signoff run` on signoff/elkhorn_core.toml and signoff/elkhorn.toml)
are run by:

    make check

`.ci/run` installs what it needs, builds from source and calls `make check`. On a clean
clone with an empty HOME and 8 cores, the build, the tests and both sign-off runs took
1,096 s and 1,064 s of wall time in two runs (about 79 CPU-minutes each), of which the five
planted faults took 497 s and 481 s. Both signoff/elkhorn_core.toml and signoff/elkhorn.toml end in SIGNOFF PASS; signoff/pending
holds only the project's listed crossing miss and three PDK findings, which signoff does
not judge.

Other targets, outside CI: `make crossings` runs the benches at the corners and the eight
crossings and writes doc/crossings.rst, `make results` writes the schematic, extracted and
model figures at the five corners to doc/results.rst (33 minutes on 8 cores), `make curves`
runs the model at the five corners and writes its compression and gain curves
(doc/model_curves.rst and two plots), `make budget` writes the error budget
(doc/error_budget.rst), `make codes` repeats the code search on the extracted core and
writes ip/codes.spice and rtl/elkhorn_codes.svh, `make layout-plot` and `make ac-plot` draw
the datasheet's pictures, and `make logic` and `make flow` run the control logic's bench and
its stock OpenROAD flow.

## 3. Layout of the repository

| Folder | Contents |
|--------|----------|
| ip/ | one SPICE subcircuit per block, the C bank's generator, the generated bank codes |
| layout/ | the core's Magic Tcl script, one file per block, the extraction configuration |
| rtl/ | elkhorn_ctrl and its generated code table |
| tb/ | the control logic's self-checking bench and reset test |
| benches/ | ngspice decks of the sign-off benches |
| elkhorn/ | raw-file reader, measurements, the benches' post-processing and the model |
| scripts/ | error budget, code search, finger merge, crossings, results, model curves, logic bench, flow, plots |
| signoff/ | both sign-off configurations, the locked limits, the pending list |
| crossings/ | the configuration of the crossings, which CI does not run |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheet, results, crossings, error budget, design review, design failures |

The design follows the tunable Gilbert mixer of "CMOS Wide Tuning Gilbert Mixer with
Controllable IF Bandwidth in Upcoming RF Front End for Multi-Band Multi-Standard
Applications" (J. Ren, doctoral dissertation, Wright State University, 2022), sections 2.3
and 3.1 to 3.2.
