# Behavioural stand-ins

Scaffolding for bringing up the lane script before the transistor blocks existed. Each file has the ports of the
block of the same name in `spice/`, built from ideal sources and switches, so none of them may ever be included in a
product netlist. `tests/test_lane_behavioural.py` runs a short lane on them.
