# pufir

pufir is a 16 Gb/s NRZ receiver slice for the host side of an optical-module retimer, on ASAP7 at 0.7 V ±5% and 0 to 100 °C. It carries the original reverse-gain distributed transversal equaliser over to FinFETs: the pad is terminated in 50 Ω a side, four active T/2 delay stages make the line, five Gilbert-cell taps at 0 to 2 UI sum into one resistive load, and four half-rate StrongARM slicers and two 1:4 deserialisers bring the data to 2 GHz. Logic on the 500 MHz word clock (offset trim, sign-sign LMS, PRBS7 check, registers, sequencer) trains the slice, and a Python model built from block simulations predicts its eye.

```
 bench TX ── channel ── padp/padn ─ rx_term ─ in0 ─ dly_stage ─ in1 ─ dly_stage ─ in2 ─ dly_stage ─ in3 ─ dly_stage ─ in4
 0.8 Vppd, 100 Ω     14 dB at 8 GHz   50 Ω, ÷4   │                 │                 │                 │                 │
                                              ffe_tap0          ffe_tap1          ffe_tap2          ffe_tap3          ffe_tap4
                                                 └────────────────┴──── sump/sumn (ffe_load) ┴────────────────┴────────────────┘
                                                                              │
        ckp/ckn 8 GHz ─ clk_rx ─ ck0/ck180 ── slicer ×4 (data and error on each phase) ── des_1to4 ×2 ── 16 bits at 2 GHz
                                   codes: wdac ×5, thr_dac, slicer trims, summer trim, delay trim
```

## Results

Every figure below is from the schematic (SPICE subcircuits on the kit's predictive models, with estimated wire loads), made by the `signoff run` in `.ci/run` on a clean clone on 2026-12-19, which ended SIGNOFF OPEN after 33 minutes of wall time on 8 cores (1974 s for the whole of `.ci/run`). Runs use fixed seeds, so a rerun of the same sources gives the same figures. The lane compares 127 PRBS7 bits a corner after 32 settling bits, which proves no low error rate. The specification's limit is beside each figure, and open items are listed in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 errors at the deserialiser outputs, transistor lane | 0 | 53 | 0 | 0 | lane |
| Bits compared | 127 | 127 | 127 | at least 127 | lane |
| Summer eye height | 7.7 mV | 5.0 mV | 8.1 mV | at least 50 mV at ss | lane |
| Summer eye width | 0.94 UI | 0.90 UI | 0.93 UI | at least 0.45 UI at ss | lane |
| Energy, clock buffers included | 0.31 pJ/bit | 0.33 pJ/bit | 0.36 pJ/bit | at most 1.6 pJ/bit at tt (stretch 1.0) | lane |
| Model eye height against the transistors | 10.2 % | 8.8 % | 14.0 % | at most 20 % | lane |
| Model eye height, noise-free | 8.4 mV | 5.5 mV | 9.2 mV | at least 50 mV at ss | model |
| Model margin at an estimated 1e-12 (1 mV rms noise, 0.02 UI rms jitter) | −2.5 mV | −4.0 mV | −2.1 mV | stretch, 20 mV | model |
| Tap delay at the corner's trim code | 31.19 ps | 31.49 ps | 31.11 ps | 27.25 to 35.25 ps | delay |
| Cin and Cout change with the sign | 0.001 %, 0 % | 0.001 %, 0.0002 % | 0.002 %, 0 % | at most 2 % | tap |
| Return loss to 8 GHz, worst of rscale 0.85 and 1.15 | 14.0 dB | 13.0 dB | 15.2 dB | at least 10 dB | rl |
| Slicer offset after trim, 32 mismatch seeds | 6.25 mV | 8.75 mV | 3.25 mV | at most 8 mV | slicer |

The lane is met at the typical corner. At ss the summer eye is open but the deserialised bits are wrong, and the eye rows at ss are far from their limit. Both are explained in `signoff/pending` and `doc/design_notes.rst`. The logic, its bench and its flow are not built yet, so the lane runs with least-squares weights from the model and the slicer trims at their nominal codes.

![Summer eye at tt](doc/eye_tt.png)

Documents: `doc/datasheet.rst` (the slice's datasheet), `doc/design_review.rst` (review findings and their status) and `doc/design_notes.rst` (each design failure with its cause and fix).

## Set-up and use

`signoff` (the machine's sign-off command, see `signoff help`) is a tool this project needs, together with ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` and Python 3.11. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the lane at the typical corner on the transistors and prints its figures |
| `make test` | installs the Python packages and runs the project's own tests |
| `make model` | the lane script stopping before the transistor deck, printing the model's figures |
| `make lane-behavioural` | the lane script on the behavioural stand-ins in `tests/behavioural` |
| `make signoff` | `signoff run signoff/pufir.toml`, every bench at every corner |
| `bash .ci/run` | what CI runs: packages, tests, then `signoff run` on each configuration in `signoff/` |

The corner is chosen with `CORNER=ss` (or `ff`). Run folders are under `build/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `pufir_rx.sp` (wiring only); `des_1to4.sp` and `thr_dac.sp` are written by `generators/` |
| `generators/` | the scripts that write `spice/des_1to4.sp`, `spice/thr_dac.sp` and `benches/des_func.sp` |
| `benches/` | plain ngspice decks for the block benches |
| `pufir/` | channel, PRBS, eye model, measurements, block decks and the lane |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | tests of the model and measurements, `tests/cases/` (inputs written here), `tests/fixtures/`, `tests/behavioural/` |
| `doc/` | datasheet, design review table, design notes and plots |
