# Cases

Test inputs written by the project.

| File | Used by | What it is |
|---|---|---|
| `garbled_wrdata.txt` | `tests/test_measure.py` | a waveform file with a garbled row, which must be refused |
| `frontend_tt.txt`, `frontend_ss.txt`, `frontend_ff.txt` | the logic bench, `tests/test_frontend.py`, `tests/test_train.py` | each corner's tap pulse responses, weight gains and trim steps from the block decks, written by `generators/frontend_cases.py` (`make frontend-cases`) on the blocks of commit 1c31e46, before the summer, delay line and slicer took their present design; the lane and model benches train on the present blocks' own decks at every corner |
| `flow_slack_slow.txt`, `flow_slack_hold_first.txt`, `flow_slack_garbled.txt`, `flow_slack_unconstrained.txt` | `tests/test_flow.py` | slack lines as `flow/slack.tcl` prints them, in both orders, one garbled and one with no constrained path |
| `flow_route_metrics.json`, `flow_route_clean.json`, `flow_route_garbled.json`, `flow_drc_three.rpt` | `tests/test_flow.py` | the detailed router's metrics with 3 and 0 violations, a cut-off one, and a DRC report of three violations in the router's layout |
| `flow_final_metrics.json`, `flow_libraries.txt`, `flow_dprove_equal.txt`, `flow_dprove_different.txt` | `tests/test_flow.py` | the flow's final cell count and area, its two corner library lists as `make print-NAME` writes them, and the two verdicts of yosys-abc's dprove on a miter |
| `flow_grt_clean.log`, `flow_grt_overflow.log`, `flow_grt_cut_short.log`, `flow_grt_garbled.log` | `tests/test_flow.py` | the global router's final congestion report with no overflow (from a flow run) and with 41 tracks of overflow, one cut off before its total and one with garbled layer lines |
| `flow_synth_stat.txt`, `flow_floorplan_density.txt` | `tests/test_flow.py` | Yosys's stat report of the synthesised logic (14,697 cells), cut short, and the floorplan density that `flow/floorplan_density.tcl` prints (0.52) |
