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

RESULTS_TABLE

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
| `spice/` | one hand-written subcircuit a block, and the top level `pufir_rx.sp` (wiring only) |
| `benches/` | plain ngspice decks for the block benches |
| `pufir/` | channel, PRBS, eye model, measurements, block decks and the lane |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | tests of the model and measurements, `tests/cases/` (inputs written here), `tests/fixtures/`, `tests/behavioural/` |
| `doc/` | datasheet, design review table, design notes and plots |
