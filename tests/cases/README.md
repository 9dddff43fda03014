# Cases

Test inputs written by the project.

| File | Used by | What it is |
|---|---|---|
| `garbled_wrdata.txt` | `tests/test_measure.py` | a waveform file with a garbled row, which must be refused |
| `frontend_tt.txt`, `frontend_ss.txt`, `frontend_ff.txt` | the logic bench, `tests/test_frontend.py`, `tests/test_train.py` | each corner's tap pulse responses, weight gains and trim steps from the block decks, written by `generators/frontend_cases.py` (`make frontend-cases`) on the blocks of commit 1c31e46, before the summer, delay line and slicer took their present design; the lane and model benches train on the present blocks' own decks at every corner |
