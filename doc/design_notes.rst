Design notes
============

Each failure met while building the slice, with its cause and the fix, in the order they were met.

Lane and model
--------------

Board coupling capacitors charged to the first bit
   The transmitter started at the first bit's level, so the operating point charged the 100 nF
   coupling capacitors to half the swing and the summer carried that offset for the whole run.
   The transmitter now starts quiet and steps to the first bit at the start of the pattern.

Sparse solver factoring the ladder and slice
   With ngspice's default sparse solver a 50 ps slice of the front-end deck took 100 s, most of it in
   matrix factoring. KLU (``.options klu``) does the same in 5 s, so every deck that the lane writes
   selects it.

Maximum time step of 0.5 ps on the pulse decks
   ``.tran 0.5p`` sets the largest step too, and the small-signal pulse decks took 35 s a tap.
   They now let the truncation error choose steps up to 2 ps, while the lane deck holds 1 ps.

Operating point at every weight code
   The weight transfer first ran an operating point for each of 315 code and amplitude pairs, about
   19 minutes. Each code is now a DC sweep of the input, on the front end without the slicers,
   which leaves the DC transfer unchanged.

Pads forced to half the supply
   The first clock and transfer decks tied the pads to vdd/2, which drove milliamps into vtt
   through the termination and moved every line common mode. The pads now float behind their
   capacitance, as they do behind the board's coupling capacitors.

Clock receiver at mid-rail in the operating point
   The receiver's two chains have a DC solution at mid-rail, where the slicers and deserialisers
   behind them leave the operating point without a solution (gmin and source stepping both failed).
   The lane and clock decks hold the chains at opposite rails with ``.ic``.

Behavioural flip-flop sharing charge
   The first switch-and-capacitor stand-in flop shared the master's charge with the slave, so the
   divider stand-in never toggled. A buffer between the two capacitors fixed it. This touches only the
   stand-ins in ``tests/behavioural``.
