# elkhorn-downmix

elkhorn-downmix is a double-balanced Gilbert down-conversion mixer for the 2.2 GHz receive
path of a multi-band radio, designed at transistor level on the SKY130 PDK. Its IF load is a
parallel RLC tank per side whose capacitance and resistance are switched banks
(cap_mim_m3_1 with nfet_01v8 switches to ground, res_high_po with pfet_01v8 switches at
VDD), so one circuit holds a 50 MHz IF bandwidth at two centres. Setting A converts RF
2.2 GHz with LO 2.0 GHz to 200 MHz, and setting B converts RF 2.15 GHz to 150 MHz. One
fixed code per setting is found at the typical corner by a coarse-then-fine search and
held in the control logic. There is no per-die trim.

```
                 VDD ─────────┬────────────────────────┬──────────
                        40 nH pi model           40 nH pi model        outside core
                              │ outp                   │ outn
  ╔═══════════════════════════╪════════════════════════╪════════════════╗
  ║  R bank (res_high_po, pfet_01v8 switches at VDD)   x2               ║
  ║  C bank (cap_mim_m3_1, nfet_01v8 switches to VSS)  x2               ║──► IF buffer ──► IFP, IFN
  ║  switching quad ◄── log_p, log_n ◄───── LO input network ◄── LOP, LON
  ║  transconductor ◄── rfg_p, rfg_n ◄───── RF input network ◄── RFP, RFN
  ║  tail mirror and constant-gm reference (res_high_po)                ║
  ╚═════════════════════════▲═══════════════════════════════════════════╝
                            │ C_CODE[5:0], R_CODE[4:0]
  CLK, RST_N, SETTING[1:0] ─► elkhorn_ctrl ─► SETTING_ERROR
```

## 1. Results

The following table gives the worst figure of each row of the specification over the
corners tt, ss_hot, ss_cold and ff_cold. Every figure comes from the schematic (first-cut
transistors with junction areas and estimated wire loads) in one whole `signoff run
signoff/elkhorn.toml`. None comes from an extracted layout, because the core is not drawn
yet, and none from the model, which is not built yet.

| Row | Limit | Worst (corner) | Run |
|-----|-------|----------------|-----|
| Conversion gain A | at least 5 dB | 6.66 dB (ss_hot) | conv |
| Conversion gain B | at least 0 dB | 2.74 dB (ss_hot) | conv |
| IF centre A | 170 to 230 MHz | 187.9 to 212.7 MHz (ss_hot, ff_cold) | ac |
| IF centre B | 127.5 to 172.5 MHz | 141.9 to 161.3 MHz (ss_hot, ff_cold) | ac |
| IF bandwidth A | 37.5 to 62.5 MHz | 46.0 to 54.7 MHz (ss_cold, ff_cold) | ac |
| IF bandwidth B | 37.5 to 62.5 MHz | 45.5 to 56.0 MHz (ss_cold, ff_cold) | ac |
| Input 1-dB compression | at least -14 dBm | -10.7 dBm (ss_cold) | p1db |
| LO-to-IF isolation, 30 samples | at least 40 dB | 69.2 dB (tt, sample 26) | iso |
| SSB noise figure A, estimate | at most 16 dB | 11.4 dB (tt) | noise |
| SSB noise figure B, estimate | at most 16 dB | 12.4 dB (tt) | noise |
| Power at 1.8 V | at most 35 mW | 30.1 mW (tt) | power |
| Whole circuit with its logic, margin | at least 0 dB | 1.70 dB (ss_hot) | main |
| Start-up after a 20 us ramp | 0.95 to 1.05 | 1.000 (every corner) | startup |
| Bandwidth match (stretch) | at most 10% | 4.0% (ss_hot) | ac |
| Model conversion gain | within 1 dB | not built | model |
| IIP3 on the model (stretch) | at least -5 dBm | not built | model |

The compression staircase stops at -8 dBm, and at tt, ss_hot and ff_cold the gain had not
fallen 1 dB there, so -8 dBm is a lower bound at those corners. The noise figure is an
estimate from .noise with the quad held switched, raised by 3.92 dB for switching and
3.01 dB for the image. Per-corner figures are in the datasheet (doc/datasheet.rst). Rows
not met or parts not built are listed in signoff/pending, which CI prints.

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

`.ci/run` installs what it needs, builds from source and calls `make check`. CI_WALL_TIME

Other targets, outside CI: `make crossings` runs the benches at the corners and the eight
crossings and writes doc/crossings.rst, `make results` writes the schematic and extracted
figures at the five corners to doc/results.rst, `make budget` writes the error budget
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
| elkhorn/ | raw-file reader, measurements and the benches' post-processing |
| scripts/ | error budget, code search, finger merge, crossings, results, logic bench, flow, plots |
| signoff/ | both sign-off configurations, the locked limits, the pending list |
| crossings/ | the configuration of the crossings, which CI does not run |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheet, results, crossings, error budget, design review, design failures |

The design follows the tunable Gilbert mixer of "CMOS Wide Tuning Gilbert Mixer with
Controllable IF Bandwidth in Upcoming RF Front End for Multi-Band Multi-Standard
Applications" (J. Ren, doctoral dissertation, Wright State University, 2022), sections 2.3
and 3.1 to 3.2.
