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

Errors at ss behind an open eye
   The lane at ss gets 53 of 127 bits wrong while its summer eye is open (5.0 mV, 0.90 UI), and tt
   and ff are error-free. The likely cause, not yet shown in a run of its own, is a race: the
   deserialiser's shift register samples the slicer outputs about 28 ps after its clock at ss, and a
   5 mV decision reaches the slicer's output after about 35 ps. Not fixed yet. The register is to
   sample on the other clock edge, where the slicer's output latch has held for half a cycle.

Slicer bench reading its parameters
   signoff joins a subcircuit's continuation lines before a command bench sees the netlist, so the
   slicer bench found no mismatch parameters and stopped at every corner. It now reads them from the
   whole ``.subckt`` line.

Divider bench over its time limit
   Seventeen 3 ns runs of the deserialiser did not finish in 15 minutes at any corner with every bench
   running at once. The divider decks select KLU and the bench has 60 minutes; alone it takes about 15 minutes a corner.

Behavioural flip-flop sharing charge
   The first switch-and-capacitor stand-in flop shared the master's charge with the slave, so the
   divider stand-in never toggled. A buffer between the two capacitors fixed it. This touches only the
   stand-ins in ``tests/behavioural``.

Channel
-------

Step delay read from a held step
   The line's DC tail creeps for tens of nanoseconds, so the 50 % point of a 16 ns FFT step came out
   3 ps early (382.5 ps against 385.7 ps). The step is now the sum of one-UI pulse responses, and its
   50 % point is taken against the DC value.

Loss branches in every ladder section
   The first ladder put skin and dielectric branches in each of 100 sections and cost 27 CPU seconds
   for 10 ns. It now has 200 L-C sections with the loss branches lumped every fourth section, 0.06 dB
   off the line at 8 GHz, in 14 CPU seconds.

Eye width cut at the fold
   Centring the fold on the first maximum of a flat-topped eye gave 0.66 UI for an eye of about one UI.
   The width is now the open run joined across neighbouring latencies.

PWL sources read from a file
   ngspice 45 rejects ``pwl file=`` on a voltage source, so every PWL source is written over
   continuation lines.

Termination and delay line
--------------------------

Open-loop stage gain
   With a plain gm·R cell the stage gain ran from 0.42 at ss to 2.1 at ff, because gm/I moves with
   process and temperature. Each stage now has a replica chain and a gain loop on an extra tail.

Replica with positive feedback
   The first replica latched at ff with its control at the rail and a gain of 6. The replica is now
   open loop, with the error formed by resistors.

Gain spread of the loop
   One gain stage in the loop left 9 % of spread from the amplifier's own offset. Four
   resistor-loaded gain stages bring the spread to 0.972 to 0.987.

Loop control at its floor
   With lvt auxiliary devices the control sat at the amplifier's floor at tt (gain 1.56). They are
   rvt now.

Stage power at ss
   The stage drew 1.13 mW at ss. The cells were scaled to three quarters of the current at 4/3 of
   the load, and the replica to one sixth, for 0.86 mW.

Tap load on the last cell
   A tap's input added about 12 ps to a stage. The last cell is four times as wide at a quarter of the
   load, with no trim.

Operating point of the line
   The operating point failed now and then in gmin stepping, with the MOS capacitors' inner nodes going
   singular. The line's decks carry ``rshunt``, nodesets on the bias and the control, and KLU, without
   which the ff transient stalled within its first 25 ps.

Taps and summer
---------------

Summer gain against its pole
   The summer carries about 40 fF a side (ten quad drains, four slicers, the bleeders), so full-scale
   tap gain is 0.81 at tt and 0.58 at ss with a 12 GHz pole, against the plan's 3.6. No fix inside the
   block: the load is sized for a 12.4 GHz pole at ss, and the eye rows at ss stay open.

Quad headroom
   An slvt quad left 0.11 V across it at ss. The quad is lvt, with 0.22 V.

Trim switch capacitance on one side
   The trim sources' drains loaded outp only and moved Cin by 1.3 % with the sign through Miller
   coupling. NAND gating switches both sides off when a bit is low, for 0.001 %.

Bleeders outside the feedback
   Bleeders fixed from pb_sum pushed the common-mode amplifier to its limit, 20 to 30 mV under the
   reference. Every bleeder is now driven by the feedback.

Load conductance
   Bleeder and quad output conductance made 600 ohm look like 255 ohm. The load is 1 kohm, about
   300 ohm in place.

Weight DAC at code 0
   The ladder drivers' on-resistance left 1.2 mV at code 0. Doubled ladder resistors and 4-fin
   drivers leave 0.25 mV.

Weight DAC over-steering
   Codes 24 to 31 moved the steering by under 0.5 %. A smaller full scale keeps 96 % steered at ss.

Summer trim steps
   Half-size single-fin trim switches gave steps from 0.12 to 1.23 mV. Quarter-size slvt switches on
   2-fin units give 0.8 to 2.4 mV and twice the range.

Common-mode sense
   A split input pair read the differential swing as common mode and pulled the summer 22 mV low at ss.
   Sensing through 40 kohm resistors holds it within 7 mV.

Sign convention
   The weight sign first ran opposite to the lane's code writer. The crossbar and trim sign now match
   it (s high for a positive weight).

Slicers
-------

Nodes between two off fins
   A node between two off devices in series has no DC path under the OSDI model, so the operating
   point went singular. Each trim leg has one switch, and neither the keeper nor the DAC stacks off
   devices.

Output latch loading
   The NAND latch loaded xa and xb by its held state, so the slicer stuck on one side. xa and xb now
   drive inverters and direct drivers, equal after every reset.

Output delay at ss
   The NAND's two-stage fall put the output 55 ps late at ss. A driver output stage, slvt devices and
   a 32-fin tail give 35 ps.

Trim at its MSB
   Code 32 moved less than code 31, from switch resistance and bit weights. The resistors now allow for
   the switch, with bits 2 and 5 fitted.

Threshold DAC at code 0
   Unequal NMOS and PMOS holding the off bits left 2.2 mV at code 0. 50 kohm of source resistance and
   wider upper-bit drivers leave 0.5 mV.

Mismatch decks
   35 mismatch instances in one deck took 240 s for the operating point alone. The bench runs one
   instance a deck.

Trim read from the first decision
   The first decision after the operating point sees the trim about 20 % weaker than the steady state,
   so the bench reads the third. The step still spreads from 1.39 mV at ss to 1.96 mV at tt, and
   slicer_offset stays open at ss. The trim legs return to the tail, which floats in reset, and are
   to get their own clocked return.

Clock receiver and deserialisers
--------------------------------

Dynamic flip-flops
   TSPC flops left floating nodes and the operating point went to NaN. The flops are static
   master-slave with transmission gates.

Input coupling settling
   60 fF with 20 kohm settled in 0.55 ns, and the duty cycle was still off at 2 ns. 40 fF and 10 kohm
   settle by 1.2 ns.

Hold-register load race
   With the divider on the falling edge the 0-degree hold register loaded 16 ps after the shift
   register changed at tt. The divider is on the rising edge and the load is taken from inverted dv2.

Halves slipping at ss
   The 180-degree half's half-cycle retiming missed at ss and the halves slipped by a bit. Its second
   retiming clock is two inverters later.
