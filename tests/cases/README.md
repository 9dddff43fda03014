# Cases

Test inputs written by the project.

| File | Used by | What it is |
|---|---|---|
| `garbled_wrdata.txt` | `tests/test_measure.py` | a waveform file with a garbled row, which must be refused |
