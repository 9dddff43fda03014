# Behavioural stand-ins

Scaffolding for bringing up the lane script before the transistor blocks existed. Each file has the ports of the
block of the same name in `spice/`, built from ideal sources and switches, so none of them may ever be included in a
product netlist. `make lane-behavioural` runs the lane script on them (about five CPU minutes at tt).
