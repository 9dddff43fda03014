# pufir

pufir is a 16 Gb/s NRZ receiver slice for the host side of an optical-module retimer, on ASAP7 at 0.7 V ±5% and 0 to 100 °C. It carries the original reverse-gain distributed transversal equaliser over to FinFETs: the pad is terminated in 50 Ω a side, four active T/2 delay stages make the line, five Gilbert-cell taps at 0 to 2 UI sum into one resistive load, and four half-rate StrongARM slicers and two 1:4 deserialisers bring the data to 2 GHz. Logic on the 500 MHz word clock (offset trim, sign-sign LMS, PRBS7 check, registers, sequencer) trains the slice, and a Python model built from block simulations predicts its eye.

```
 bench TX ── channel ── padp/padn ─ rx_term ─ in0 ─ dly_stage ─ in1 ─ dly_stage ─ in2 ─ dly_stage ─ in3 ─ dly_stage ─ in4
 0.8 Vppd, 100 Ω     14 dB at 8 GHz   50 Ω, ÷4   │                 │                 │                 │                 │
                                              ffe_tap0          ffe_tap1          ffe_tap2          ffe_tap3          ffe_tap4
                                                 └────────────────┴──── sump/sumn (ffe_load) ┴────────────────┴────────────────┘
                                                                              │
        ckp/ckn 8 GHz ─ clk_rx ─ ck0/ck180 ── slicer ×4 (data and error on each phase) ── des_1to4 ×2 ── 16 bits at 2 GHz
                                                                                                              │
                                   codes: wdac ×5, thr_dac, slicer trims, summer trim, delay trim ──── pufir_logic ── 32 bits at 500 MHz
```

## Results

Every figure below is from the schematic (SPICE subcircuits on the kit's predictive models, with estimated wire loads) unless it says it comes from the model. They come from the `signoff run` in `.ci/run` on a clean clone of commit 21c412e on 2026-12-22, which took 22.9 minutes (1373 s) of wall time on 8 cores and 112.9 CPU-minutes for the whole of `.ci/run`, with a few hand simulations sharing the machine, within the 150 CPU-minutes that a 2-core machine allows in CI's 120 minutes. A second clean-clone run on commit 8c4fcf1, whose only code change after it is the deserialiser bench's doubled case, gave the same figures and verdict (values identical, 589 tests) in 27.5 minutes (1648 s) and 121.0 CPU-minutes, with a wire-loads rerun sharing the machine; the commits after it change docs and the swing-range tool's commit label. A clean-clone run beside the locked limits on commit dcc6ef6, which adds only datasheet and README wording to those commits, ended with the same verdict (589 tests, lock 2 of 2, spec 54 of 58, faults 5 of 5) in 21.2 minutes (1270 s) and 109.0 CPU-minutes. A run on commit 6ee715f, before the synchronous deserialiser, took 27.6 minutes and 115.2 CPU-minutes with more of the machine shared, and one on commit 923e65c on a quiet machine 18.3 minutes and 87.3 CPU-minutes. Every bench simulates the decks it reads in its own folder, and the fault runs read nothing of the main run. In the run of 923e65c the flow bench took 20.0 CPU-minutes in its steps, 16.1 of them in the detailed router, for a logic of 6,320 synthesised cells, and the wall time is set by the flow, whose detailed router ran on two threads for 8.6 minutes. The run of 21c412e ended SIGNOFF OPEN: every row was met or stood in `signoff/pending`, and all five planted faults were caught. Runs use fixed seeds, so a rerun of the same sources gives the same figures. At each corner the logic trains on the model built from that corner's block decks, and the lane then compares 127 PRBS7 bits after 32 settling bits through the transistor slice with the trained codes, which proves no low error rate; the model decides 10^6 bits of its own at each corner. The specification's limit is beside each figure, and open items are listed in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 errors at the deserialiser outputs, transistor lane, trained codes | 0 | 0 | 0 | 0 | lane |
| Bits compared | 127 | 127 | 127 | at least 127 | lane |
| Summer eye height | 72.4 mV | 50.5 mV | 78.1 mV | at least 50 mV at ss | lane |
| Summer eye width | 0.85 UI | 0.88 UI | 0.87 UI | at least 0.45 UI at ss | lane |
| Energy, clock buffers included | 0.33 pJ/bit | 0.35 pJ/bit | 0.38 pJ/bit | at most 1.6 pJ/bit at tt (stretch 1.0) | lane |
| Model eye height against the transistors | 1.35 % | 1.22 % | 3.73 % | at most 20 % | lane |
| Model eye height, noise-free | 73.4 mV | 51.2 mV | 75.1 mV | at least 50 mV at ss | model |
| Trained eye over the best eye the weights allow (model) | 0.993 | 0.955 | 0.976 | at least 0.8 (project row) | model |
| Trained codes at an end stop (model) | 0 | 0 | 0 | 0 (project row) | model |
| Model margin at an estimated 1e-12 (1 mV rms noise, 0.02 UI rms jitter) | 28.2 mV | 19.0 mV | 30.7 mV | stretch, 20 mV | model |
| Model bit-by-bit run, same noise and jitter: errors in 10^6 PRBS7 bits | 0 | 0 | 0 | printed, rate under 3e-6 at 95 % | model |
| Summer gain-bandwidth for a tap of 90 tail fins, capacitance a side | 18.9 GHz, 24.2 fF | 13.0 GHz, 23.7 fF | 23.5 GHz, 25.0 fF | at least 9.1 GHz at ss (project row) | summer |
| Cross-coupled pair's ratio, worst of 0 and 100 °C, nominal and 30 mismatch seeds | 0.51, 0.54 | 0.51, 0.58 | 0.50, 0.53 | at most 0.6 (project rows) | summer, summer_mismatch |
| Summer trim reach over the offset sigma of 30 mismatch seeds | 4.00 | 3.83 | 4.19 | at least 5 (project row) | summer_mismatch |
| Summer compression at the swing of every tap at full scale in phase | 4.07 dB | 2.67 dB | 4.39 dB | at most 1 dB (project row) | summer |
| Tap delay at the corner's trim code | 30.74 ps | 30.81 ps | 30.91 ps | 27.25 to 35.25 ps | delay |
| Cin and Cout change with the sign, level from a real delay stage | 0.0002 %, 0 % | 0.0002 %, 0.0001 % | 0.0004 %, 0.0002 % | at most 2 % | tap |
| Weight magnitudes not above the one below | 0 | 0 | 0 | 0 (project row) | tap |
| Return loss to 8 GHz, worst of rscale 0.85 and 1.15 | 14.0 dB | 13.0 dB | 15.2 dB | at least 10 dB | rl |
| Slicer offset after trim, 32 mismatch seeds, searched within ±24 mV | 1.03 mV | 1.03 mV | 1.22 mV | at most 8 mV | slicer |
| Slicer trim reach over raw offset sigma (every seed counted) | 7.04 | 6.87 | 6.50 | at least 5 (project row) | slicer |
| Line offset at in4 and worst tap input, 3 mismatch seeds | 1.1, 6.2 mV | 2.8, 10.4 mV | 1.0, 5.2 mV | at most 15 mV each | line_mismatch |
| Line gain in0 to in4, worst of 3 mismatch seeds | 0.0042 | 0.0002 | 0.015 | at least 0.8 | line_mismatch |
| Line gain in0 to in4 for the same ±50 mV step without mismatch | 0.767 | 0.797 | 0.714 | printed | line_mismatch |
| Gain loops: worst phase margin, loops at a rail of 16 | 83.1°, 4 | 90.5°, 9 | 67.6°, 4 | at least 45°, 0 (project rows) | line_mismatch |
| Deserialiser: errors in its cases (loads as specified and doubled, ±2.5 ps duty), window of the trailing half's clock with the loads doubled | 0, 80 ps | 0, 78 ps | 0, 64 ps | 0, at least 30 ps (project rows) | des |
| Logic bench: failed cases, cases, unknown outputs after reset | 0, 12, 0 | | | 0, at least 3, 0 | logic |

The logic is placed and routed by the kit's stock OpenROAD flow on asap7 (the flow bench, `python3 -m pufir.flow`), and its figures come from the routed layout with the parasitics extracted from it, timed at each corner of the kit's Liberty with a 5 % derate early and late.

| Routed logic | Figure | Limit |
|---|---|---|
| Floorplan density, global-route overflow | 0.53, 0 tracks | at most 0.60, 0 |
| Route violations after detailed routing | 0 | 0 |
| Setup and hold slack, slow corner (SS, 0.63 V, 100 °C) | 99.15 ps, 54.32 ps | at least 0 each |
| Setup and hold slack, fast corner (FF, 0.77 V, 0 °C) | 189.21 ps, 22.70 ps | at least 0 each |
| Cells from synthesis | 6,320 | aim 8,270 (stretch) |

The lane carries PRBS7 without errors at every corner on the codes that the logic found on the model, and the summer eye at ss is 50.5 mV against the specification's 50 mV (27.5 mV before), with 1.1 % of margin against the 25 % that the design aims at. Three changes raised it: junction areas as drawn, with shared diffusions, on every device; a cross-coupled pair across the summer, held to a ratio of at most 0.6 at 0 °C on 30 mismatch seeds, which leaves 0.39 at ss and 100 °C; and the taps' tails chosen by the reference eye with the sizes as variables, then by training on the model (216, 16, 144, 8 and 8 fins at the same total current). On the model the eye at ss would rise to 66 and 83 mV with the summer's pole at 12 and 8 GHz at its present gain-bandwidth (`make pole-sweep`), but the pair's ratio at 0 °C holds the pole at 16 GHz. No trained code sits at an end stop, and the summer-load fault is caught again by model_eye_height_ss. The summer's offset trim reaches only 3.8 to 4.2 times the offset sigma over 30 mismatch seeds, the summer compresses more than 1 dB at the swing of every tap at full scale in phase, and the line's gain under mismatch stays open, with 4 to 9 of the 16 gain loops at a rail on the mismatch seeds. These are explained in `signoff/pending`, `doc/datasheet.rst` and `doc/design_notes.rst`. The flow's `make lvs` cannot run on asap7, so an equivalence proof of the routed netlist stands in for it (`signoff/pending`). With every wire load doubled in place of a layout (`make wire-loads`, outside CI, on commit 21c412e), the deserialiser, whose halves now run synchronous to their own shift clocks, decides every bit at every corner and the lane has no error, but the summer eye at ss falls to 49.8 mV and the delay stage's loss at ss rises to 2.10 dB (`doc/margins.rst`). The lane at tt carries PRBS7 without error from half to twice the specification's swing, with summer eyes of 36.5 to 135.7 mV (`make swing-range`, datasheet, Input swing range). The line's gain under mismatch is still open, and the row's own ±50 mV step compresses the line to 0.767, 0.797 and 0.714 even without mismatch. A degenerated delay line, which raises that to 0.84 to 0.87 and the eye at ss to 60.4 mV, and a gain trim at each gain loop's error combiner have been designed and reviewed (design review, Z1 to Z13) but are not yet part of the slice (design notes, Degenerated delay cells).

![Summer eye at ss](doc/eye_ss.png)

Documents: `doc/datasheet.rst` (the slice's datasheet, with ports, registers, gain budget, the logic's layout, planted faults, crossed corners and margins), `doc/design_review.rst` (review findings and their status) and `doc/design_notes.rst` (each design failure with its cause and fix).

## Set-up and use

`signoff` (the machine's sign-off command, see `signoff help`) is a tool this project needs, together with ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its asap7 platform (OpenROAD, Yosys with read_slang, yosys-abc), Icarus Verilog 12 or later and Python 3.11 (cocotb and the other Python packages come from `requirements.txt`). Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the lane at the typical corner on the transistors and prints its figures |
| `make test` | installs the Python packages and runs the project's own tests |
| `make model` | the lane script stopping before the transistor deck, printing the model's figures |
| `make logic` | checks that `pufir_logic` synthesises in Yosys and runs the logic bench in Icarus under cocotb |
| `make flow` | runs `pufir_logic` through the kit's stock OpenROAD flow on asap7 into `build/flow/`, as the flow bench does, and prints route violations and the slack at the slow and fast corners |
| `make layout-plot` | draws the routed logic of a flow run (`FLOW_RUN`, default `build/flow`) into `doc/logic_layout.png` |
| `make frontend-cases` | runs the block decks at each corner and writes the logic bench's front-end cases in `tests/cases/` |
| `make plots` | the lane and the model at each corner, with the eye, training, margin-scan and bathtub plots in `doc/` |
| `make trim-table` | sweeps the delay trim over its 16 codes at tt, ss and ff and writes `pufir/trim_table.csv` with each corner's chosen code |
| `make merged-check` | the five taps' pulse decks at the corner on the netlist as signoff composes it and on its merged copy, outside CI, failing beyond 0.5 % (`MODEL_RUN` reuses a model run's folder) |
| `make pole-sweep` | the model's reference and trained eye with the summer's pole moved at a fixed gain-bandwidth (measured, or `GBW` in GHz), at ss unless `CORNER` is given, outside CI, into `build/pole_sweep/` |
| `make tap-sizes` | tap tails chosen by the reference eye's linear program with the sizes as variables, at the same total tail current, at moved summer poles (`GBW` in GHz), at ss unless `CORNER` is given, outside CI, into `build/tap_sizes/` |
| `make stage-delays` | each of the four stages' delay on the whole line, every node loaded by its tap and dummy fins, at the corner's trim code, outside CI, into `build/work/delay/` |
| `make gain-loop` | each delay stage's gain loop at the corner, with and without mismatch, with its step and start from 0 V (`--step`, `--start`), outside CI; the phase margin itself is a row of the line mismatch bench |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI, logs in `build/crossed/` |
| `make swing-range` | DC compression of the line and tap 0 at tt, ss and ff, the return loss against added pad capacitance, a switch's size for a halved termination ratio, and the lane at tt from half to twice the transmitter's swing, outside CI, into `doc/swing_range.rst` |
| `make wire-loads` | every corner bench at tt, ss and ff with the wire loads as specified and doubled, outside CI, into `doc/margins.rst` (33 minutes on 8 cores on commit 21c412e) |
| `make signoff` | `signoff run signoff/pufir.toml`, every bench at every corner |
| `bash .ci/run` | what CI runs: packages, tests, then `signoff run` on each configuration in `signoff/` |

The corner is chosen with `CORNER=ss` (or `ff`). Run folders are under `build/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written file a block, with the block's repeated cells as subcircuits above it under the block's prefix (`dly_`, `des_`, `thr_`, `wdac_`, `load_`), and the top level `pufir_rx.sp` (wiring only) |
| `rtl/` | `pufir_logic` in SystemVerilog: gearbox, offset calibration, LMS and eye search, sequencer, PRBS7 checker, registers |
| `flow/` | the stock flow's configuration for `pufir_logic` on asap7, its timing constraints, a hook before the clock tree, and the slack script of the flow bench |
| `generators/` | the scripts that write the front-end cases in `tests/cases/` and the routed logic's picture |
| `benches/` | plain ngspice decks for the block benches |
| `pufir/` | channel, PRBS, eye model, front-end model, training, measurements, block decks, the lane, the logic bench and the flow bench |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | tests of the model and measurements, `tests/cases/` (inputs written here), `tests/fixtures/`, `tests/logic/` (the logic's testbench top), `tests/faults/` (planted faults) |
| `doc/` | datasheet, design review table, design notes and plots |
