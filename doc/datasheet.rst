pufir datasheet
===============

pufir receives 16 Gb/s NRZ from the host side of an optical-module retimer and hands 32-bit words at
500 MHz to the chip. The equaliser is a reverse-gain distributed transversal filter carried to
ASAP7: the pad is terminated at once, four active delay stages of T/2 (31.25 ps) make the line, and
five Gilbert-cell taps at 0, 0.5, 1, 1.5 and 2 UI sum their currents into one resistive load. Two
StrongARM slicers sample the summer on each half-rate clock phase, one for data and one for error
against a threshold, and a 1:4 deserialiser on each half brings their decisions to 2 GHz. The logic
(``pufir_logic``) finishes the deserialising, trims the offsets, adapts the taps and checks PRBS7.

Every figure here is from the schematic (pre-layout SPICE subcircuits on the kit's predictive
models, estimated wire loads of 0.15 fF a net) unless it says it comes from the model. Nothing
analog is drawn on ASAP7. Unless a line says otherwise, a figure comes from the clean-clone CI run
named in the README (``signoff run signoff/pufir.toml``, 2026-12-22, commit 923e65c). The CI run of
commit 21c412e, which added the synchronous deserialiser, gave the same analog figures except the
energy (0.328, 0.347 and 0.382 pJ/bit at tt, ss and ff) and the deserialiser's own, and the flow's
slacks that the README gives.

The junction areas of every device are those of its drawn arrangement. A device of F fins is drawn
as 2·ceil(F/16) fingers of at most eight fins (a one-fin device as one finger), with shared source
and drain diffusions, the drains on the inner ones. Each drain diffusion serves two fingers, so the
drain carries F/2 fins' worth of area and perimeter (1.46e-15 m² and 1.08e-7 m a fin), and the source
F/2 + F/m fins' worth for m fingers. The two quad devices of a tap that meet at a summer node are
interdigitated on one shared drain. A switch between the two sides of a differential node (the
slicer's equaliser) is drawn as one finger, so both sides carry the same diffusion. ``pufir.junctions`` writes the rule, and a test holds every device
of the slice and its benches to it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C spread
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 100 °C
     - +15 %
   * - ff
     - ff
     - 0.735 V
     - 0 °C
     - −15 %

The bench transmitter sends PRBS7 at 0.8 Vppd open circuit behind 100 Ω, with linear edges of 20 ps
from 0 to 100 % (12 ps from 20 to 80 %) and 150 fF of pad capacitance a side. The channel is the
project's own RLGC host trace of 49.1 mm, 14.0 dB at 8 GHz (skin 6.9 dB, dielectric 7.0 dB),
385.7 ps of delay, behind 100 nF of board coupling and 150 fF a side at the receiver's pads. These channel figures come from its scikit-rf model in
``pufir/channel.py``, and ``tests/test_channel.py`` holds the SPICE ladder to that model. The bench clock is 8 GHz, 0.3 Vpp a side, 15 ps edges,
behind 50 Ω a side.

The plot below (``make channel-plot``) gives the channel's differential insertion loss from the
scikit-rf model and from the 200-section SPICE ladder that the lane simulates.

.. image:: channel.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - padp, padn
     - data input, 50 Ω a side to vtt
   * - ckp, ckn
     - 8 GHz clock, AC coupled inside
   * - iref
     - 20 µA at nominal resistance, inversely proportional to the on-die resistors (20 µA/rscale,
       where rscale is 1.15 at ss and 0.85 at ff), as from a bandgap voltage across an on-die
       resistor. Every figure assumes it. With a fixed 20 µA, a lane deck at ss run by hand on the
       schematic, outside the benches, gave a summer eye under the specification's 50 mV.
   * - dt3..dt0
     - delay trim, shared by the four stages (code per corner in ``pufir/trim_table.csv``)
   * - wKs, wKb4..wKb0
     - sign and magnitude of tap K's weight (K = 0 to 4), s high for a positive weight
   * - st6..st0
     - summer offset trim, st6 the sign
   * - ths, thb5..thb0
     - error threshold, sign and magnitude
   * - sd0t, se0t, sd1t, se1t (7..0 each)
     - offset trims of the data and error slicers on ck0 and ck180, bit 7 the sign
   * - q03..q00, r03..r00
     - data and error nibble of the ck0 half, q0 the oldest
   * - q13..q10, r13..r10
     - the same for the ck180 half
   * - ck2g
     - 2 GHz clock; nibbles change after its falling edge and are captured on its rising edge

The serial order of one ck2g cycle, oldest first, is q00, q10, q01, q11, q02, q12, q03, q13.

Results
-------

The lane trains the logic on the model built from the corner's block decks, then runs the
transistor slice through the channel with the trained codes and the corner's delay trim. It
compares 127 PRBS7 bits after 32 settling bits at each corner, which proves no low error rate. The
model decides 10^6 bits of its own (see Error ratio under Margins).

.. list-table:: Lane
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - PRBS7 errors in 127 bits
     - 0
     - 0
     - 0
     - 0
   * - summer eye height
     - 72.4 mV
     - 50.5 mV
     - 78.1 mV
     - at least 50 mV at ss
   * - summer eye width
     - 0.848 UI
     - 0.879 UI
     - 0.872 UI
     - at least 0.45 UI at ss
   * - energy, clock buffers included
     - 0.325 pJ/bit
     - 0.344 pJ/bit
     - 0.378 pJ/bit
     - at most 1.6 pJ/bit at tt (stretch 1.0)
   * - model eye height against the transistors
     - 1.35 %
     - 1.22 %
     - 3.74 %
     - at most 20 %
   * - model eye height, noise-free (model)
     - 73.4 mV
     - 51.2 mV
     - 75.1 mV
     - at least 50 mV at ss
   * - reference eye, linear program on the same responses (model)
     - 73.9 mV
     - 53.6 mV
     - 77.0 mV
     -
   * - trained eye over the reference eye (model)
     - 0.993
     - 0.955
     - 0.976
     - at least 0.8 (project row)
   * - margin at an estimated 1e-12, 1 mV rms noise and 0.02 UI rms random jitter (model)
     - 28.2 mV
     - 19.0 mV
     - 30.7 mV
     - stretch, 20 mV
   * - sampling instant t_m on the pulse responses
     - 389.4 ps
     - 391.4 ps
     - 387.4 ps
     -
   * - clock path delay t_ck
     - 28.9 ps
     - 39.4 ps
     - 22.7 ps
     -
   * - trained weights w0 to w4
     - 30, 21, −30, −1, 11
     - 30, 21, −25, −3, 5
     - 30, 21, −29, 12, 17
     -
   * - trained threshold, summer trim, slicer trims
     - 11, 0, −1
     - 8, 0, −1
     - 11, 0, 0
     -
   * - delay trim code (from ``pufir/trim_table.csv``)
     - 5
     - 4
     - 6
     -

The lane figures come from the CI run of commit 923e65c. The summer eye at ss meets the
specification's 50 mV by 1.1 %, short of the 25 % that the design aims at, and the model agrees
within 1.2 %. The gain budget gives the three changes that raised it from 27.5 mV, and the eye
against the summer's pole shows what a lower pole would give. Every trained code is off its end
stop at every corner, and the training ends at 0.955 to 0.993 of the reference eye.

The eye plots below are drawn (``python -m pufir.plots eye``) from the lane's own run folders in the
CI run.

.. image:: eye_tt.png
.. image:: eye_ss.png
.. image:: eye_ff.png

The lane and model benches build the model from the same seven block decks at a corner (five pulse
decks, the transfer deck and the slicer deck), and each bench simulates all seven in its own run
folder. The planted faults' runs (``faults/NAME/run`` in the run folder) do the same on their patched
copies and read nothing of the main run. A store through which the second bench copied the first
one's results, and the fault runs took every deck that their patch left unchanged, was removed because
benches may share no results. At tt the model bench took 121 CPU-seconds on commit b5d112f
(``signoff sim signoff/pufir.toml model --corner tt``, 101 of them in the seven decks), against
20 on commit 63c8fe5 with every deck taken from the lane's store (run by hand in the lane bench's run
folder and environment, because ``signoff sim`` empties its folder). The figures were the same.

.. list-table:: Blocks
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - stage delay at the corner's code
     - 30.74 ps
     - 30.81 ps
     - 30.91 ps
     - delay (limit 27.25 to 35.25 ps)
   * - delay over the 16 trim codes (by hand)
     - 24.2 to 43.8 ps
     - 26.4 to 42.8 ps
     - 21.8 to 44.5 ps
     - ``python -m pufir.trim_table``
   * - stage gain, lowest and highest at 0 and 100 °C
     - 0.978, 0.984
     - 0.953, 0.980
     - 0.988, 0.998
     - line
   * - stage loss at 8 GHz, worst
     - 1.72 dB
     - 1.84 dB
     - 1.59 dB
     - line (limit 2 dB)
   * - line compression from in0 to in4 at 1.1 times a quarter of ±200 mV on the pads, 0 °C
     - 2.48 dB
     - 1.96 dB
     - 2.90 dB
     - line
   * - the same at 100 °C
     - 1.13 dB
     - 0.78 dB
     - 1.44 dB
     - line
   * - in4 offset and worst tap-input offset, three mismatch seeds
     - 1.12 mV, 6.22 mV
     - 2.75 mV, 10.45 mV
     - 1.02 mV, 5.15 mV
     - line_mismatch (limit 15 mV)
   * - line gain under mismatch, worst of three seeds
     - 0.0042
     - 0.0002
     - 0.0151
     - line_mismatch (limit 0.8, open)
   * - line ripple at the end of a hold, worst node and seed
     - 0.030 mV
     - 0.0003 mV
     - 0.041 mV
     - line_mismatch (limit 0.5 mV, project row)
   * - gain loop crossover and phase margin without mismatch
     - 58 MHz, 88°
     - 2.7 MHz, 92°
     - 128 MHz, 86°
     - line_mismatch
   * - gain loop phase margin, worst loop that crosses over, without mismatch and on three seeds
     - 83.1°
     - 90.5°
     - 67.6°
     - line_mismatch (limit 45°, project row)
   * - gain loops at a rail, of 16 (four stages, without mismatch and on three seeds)
     - 4
     - 9
     - 4
     - line_mismatch (limit 0, project row, open)
   * - gain loop from vctl at 0 V to within 1 mV, without mismatch and worst stage of seed 1
     - 284 ns, 382 ns
     - 688 ns, 1.54 µs
     - 163 ns, 218 ns
     - ``python -m pufir.gain_loop --start``
   * - cursor tap (16 tail fins) gain at full scale
     - 0.208
     - 0.141
     - 0.232
     - summer
   * - summer pole, four slicers as the load
     - 16.2 GHz
     - 16.4 GHz
     - 18.0 GHz
     - summer
   * - summer gain-bandwidth for a tap of 90 tail fins, capacitance a side
     - 18.9 GHz, 24.2 fF
     - 13.0 GHz, 23.7 fF
     - 23.5 GHz, 25.0 fF
     - summer (limit 9.1 GHz at ss, project row)
   * - cross-coupled pair's ratio at 0 and 100 °C, nominal
     - 0.51, 0.37
     - 0.51, 0.39
     - 0.50, 0.34
     - summer (limit 0.6, project rows)
   * - the pair's ratio, worst of 30 mismatch seeds at 0 and 100 °C
     - 0.54
     - 0.58
     - 0.53
     - summer_mismatch (limit 0.6, project row)
   * - summer offset sigma over 30 seeds, trim reach and their ratio
     - 29.2 mV, 117 mV, 4.00
     - 30.7 mV, 118 mV, 3.83
     - 27.6 mV, 116 mV, 4.19
     - summer_mismatch (ratio at least 5, project row, open)
   * - summer compression at the swing of every tap at full scale in phase
     - 4.07 dB
     - 2.67 dB
     - 4.39 dB
     - summer (limit 1 dB, project row, open)
   * - tail at midscale and lower pair at full scale, lowest at 0 and 100 °C
     - 0.130 V, 0.140 V
     - 0.103 V, 0.134 V
     - 0.156 V, 0.143 V
     - summer (limit 0.08 V each, project rows)
   * - summer common mode, lowest with every tap swinging
     - 0.502 V
     - 0.468 V
     - 0.533 V
     - summer (limit 0.45 V)
   * - tap tail voltage, lowest of the five taps, every weight DAC at midscale
     - 0.131 V
     - 0.109 V
     - 0.156 V
     - summer (limit 0.08 V, project row)
   * - tap transfer against linear, worst of three codes, two amplitudes, 0 and 100 °C
     - 0.43 dB
     - 0.42 dB
     - 0.40 dB
     - tap_transfer (limit 1 dB)
   * - input and output capacitance change with the sign
     - 0.00019 %, 0 %
     - 0.00019 %, 0.00014 %
     - 0.00035 %, 0.00016 %
     - tap (limit 2 %)
   * - return loss to 8 GHz, worst of rscale 0.85 and 1.15
     - 14.0 dB
     - 13.0 dB
     - 15.2 dB
     - rl (limit 10 dB)
   * - slicer offset after trim, 32 seeds (see below)
     - 1.03 mV
     - 1.03 mV
     - 1.22 mV
     - slicer (limit 8 mV)
   * - slicer raw offset sigma, trim step and trim reach
     - 39.0 mV, 2.18 mV, ±275 mV
     - 38.2 mV, 2.07 mV, ±263 mV
     - 44.7 mV, 2.30 mV, ±291 mV
     - slicer
   * - slicer trim reach over raw sigma
     - 7.04
     - 6.87
     - 6.50
     - slicer (project row, at least 5)
   * - ck0 duty cycle
     - 51.06 %
     - 50.99 %
     - 51.07 %
     - clock (limit 48 to 52 %)
   * - deserialiser errors on a 2 mV input, four cases of 32 bits
     - 0
     - 0
     - 0
     - des
   * - skew window of the trailing half, loads doubled
     - -24 to +56 ps
     - -6 to +72 ps
     - -24 to +40 ps
     - des (project row, at least 30 ps wide)
   * - nibble delay after ck2g falls
     - 40.2 to 43.4 ps
     - 55.2 to 60.4 ps
     - 30.8 to 33.0 ps
     - des
   * - divider settling from the worst start state
     - 2.06 cycles
     - 2.23 cycles
     - 1.95 cycles
     - divider (limit 8 cycles)

The deserialiser rows come from ``signoff sim signoff/pufir.toml des --corner tt`` on commit 7580445
and at ss and ff on commit 032597d, on the schematic. The four counted cases are the wire loads as
specified and doubled, and duty errors of +-2.5 ps with the loads doubled. The window's edges at
-24 and +72 ps are the ends of its search, and at ss the trailing half may come only 6 to 12 ps
early (design notes, Window's low edge inside -40 ps).

The line's compression comes from one run of ``signoff sim signoff/pufir.toml line --corner tt``
(then ss and ff) on commit 63c8fe5, which runs the line bench at each corner's own temperature and
at 0 and 100 °C. The pads step by 1.1 times ±200 mV, so in0 swings by ±55 mV, and the bench compares
the line's gain from in0 to in4 over that step with its small-signal gain at 100 MHz. At 25 °C the
line compresses by 2.04 dB at tt. It stays within 1 dB of its small-signal gain only at ss and
100 °C, and it compresses most at ff and 0 °C.

The summer rows come from the CI run of commit 923e65c, whose summer bench drives every tap with the
termination's share of the pads' swing, and the pair's seeds and the summer's offset from the summer
mismatch bench in the same run (30 seeds at 0 and 100 °C, each seed's ratio read from the summer's
admittance with the pair's gates free and held at their operating point).

The line, line mismatch, tap and tap_transfer rows come from the CI run of commit 923e65c. The bench steps in0 by ±50 mV and reads each level over the
last 50 ps of a 600 ps hold. The gain loop figures come from the line mismatch bench itself
(``signoff sim signoff/pufir.toml line_mismatch`` at each corner on commit 4e07ca4, in CI since then),
which opens each stage's loop at vctl in an AC run of its own, on its line without mismatch and on
each of its three seeds, with the taps loaded by the summer and four slicers. A loop whose output
amplifier sits within 25 mV of a rail is counted as railed, and every railed loop is on a mismatch
seed. The start from 0 V is the time the sequencer must wait after power-up, 2 µs with some
margin (see Gain loop crossover against the chain's lag in the design notes).

The slicer rows come from the schematic in the CI run of commit 923e65c, with the 8-bit trim. Each of 32 fixed seeds has
its own slicer (its trim DAC included) and threshold DAC with a threshold shift on every transistor.
The input sits at the summer's own common mode, which the bench reads from an operating point of the
summer as it is wired in the slice, with every weight at code 0 where offset calibration sets the
trims: 0.521 V at tt, 0.491 V at ss and 0.548 V at ff. We bisect each seed's raw trip point at code 0
within ±320 mV to 5 mV, and a seed at the edge of that window fails the bench, so every seed counts
in the raw sigma. We then predict each seed's trim code, bisect the trimmed trip point within ±24 mV
to 0.19 mV, and move the code while it misses by more than half a step. A seed whose trip point
stays at the edge of that window has no figure and is not counted in the seeds, and the bench then
prints an offset of at least 24 mV, so the row fails. The trim's reach is the smaller shift of the
nominal slicer's trip point from code 0 to +127 and to −127, each bisected within ±400 mV to 3.1 mV,
and the trim step is the mean over the 254 codes between them. Every decision starts from an
undecided output latch and is read once the latch has settled. A held decision moves the next trip
point away from itself by about 0.9 mV (1.1 mV at ss), which these rows leave out (see Output latch
memory in the design notes).

The trim is a sign and a 7-bit magnitude. The carry from code 63 to 64 steps 2.05, 1.71 and 2.39 mV
at tt, ss and ff, against a mean step of 2.01, 1.67 and 2.36 mV, on the functional bench with its
input at 0.53 V (``signoff sim signoff/pufir.toml slicer_func`` at each corner, commit 81d292f,
and the same at tt on commit 4bd2580).

The tap tail rows come from the CI run of commit 923e65c. The bench ends with operating points at
code 0 on every weight DAC, where both lower-pair gates sit at 0.65 of the supply and the tail is at
its lowest, at the corner's temperature and at 0 and 100 °C, and at full scale of either sign for the
lower pairs.

Gain budget
-----------

The summer's gain-bandwidth sets the eye at ss. Each side carries about 24 fF, most of it the
quads' drains, and a tap's gain times the summer's pole grows with the tap's tail, so the bench
gives the product for a tap of 90 tail fins. Three changes took the eye at ss from 27.5 to 50.5 mV on
the lane: junction areas as drawn (the summer's pole from 14.6 to 22.8 GHz at the same gain), a
cross-coupled pair across the summer that cancels 0.39 of its positive conductance at ss and 100 °C
(0.51 at 0 °C, and at most 0.58 on 30 mismatch seeds), and the taps' tails chosen by the reference
eye with the sizes as variables, then by training on the model with each tap's response scaled to
its tail (216, 16, 144, 8 and 8 fins at the same total current). Tap 0 sits on the termination and
carries most of the eye, so the cursor is small and runs at code 21 as before.

The pair lowers the pole at a cost of about 3 fF a side. Its ratio is highest at 0 °C at every
corner, so it is held there, with mismatch, and ss at 100 °C gets what is left. The summer loses
more than 1 dB at the swing of every tap at full scale in phase (summer_compression, in
``signoff/pending``), but the lane's PRBS7 eye agrees with the linear model within 1.2 to 3.7 %.

The termination's quarter is kept, because the delay line compresses a larger share on the way to
the later taps (design notes, Termination ratio against the line's range).

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - ss
     - ff
     - Bench
   * - pad to in0 (termination ratio)
     - 0.250
     - 0.250
     - 0.250
     - summer
   * - one delay stage, lowest
     - 0.978
     - 0.953
     - 0.988
     - line
   * - summer capacitance a side (fF)
     - 24.2
     - 23.7
     - 25.0
     - summer
   * - summer resistance a side, pair included (ohm)
     - 407
     - 410
     - 352
     - summer
   * - summer pole (GHz)
     - 16.2
     - 16.4
     - 18.0
     - summer
   * - gain-bandwidth for a tap of 90 tail fins (GHz, row summer_gbw_ss at ss, 9.1)
     - 18.9
     - 13.0
     - 23.5
     - summer
   * - cursor (16 tail fins) at full scale, in to summer
     - 0.208
     - 0.141
     - 0.232
     - summer
   * - pad to summer through tap 0 (216 tail fins; stretch row pad_gain_ss, 0.42)
     - 0.663
     - 0.454
     - 0.750
     - summer
   * - pair's ratio at the corner's temperature
     - 0.47
     - 0.39
     - 0.50
     - summer

The figures are from the summer bench at each corner on commit 508f8a2 (``signoff sim
signoff/pufir.toml summer``), and the CI run named in the README runs the same deck on the same
netlist.

Eye against the summer's pole
-----------------------------

The plot below moves the summer's pole on the model at ss with its gain-bandwidth held at what the
summer reaches (``make pole-sweep CORNER=ss`` on commit 8ac2cdc, model, the ss block decks, each pole
trained by the logic). The plot's 2.38 GHz is the product through the 16-fin cursor, 13.0 GHz for a
tap of 90 tail fins. The trained eye is 51.2 mV at the summer's own 16.1 GHz, and 58.3, 65.6, 73.6
and 83.0 mV at 14, 12, 10 and 8 GHz, so the eye would choose a pole near 8 to 10 GHz, where the
extra ISI still falls inside the taps' span. The pair cannot take the summer there: its ratio is
held at 0 °C, with mismatch, under 0.6, and at ss and 100 °C that leaves 0.39. A ratio held flat over
temperature would let the pole follow the eye. The model is linear and leaves out the summer's
compression.

.. image:: pole_sweep.png

Input swing range
-----------------

The specification's transmitter is 800 mVppd behind 100 Ω. We read that as its open-circuit
swing, so the matched pads see ±200 mV differential and the termination passes a quarter of it to
in0 (37.5 + 12.5 Ω a side in ``rx_term``), ±50 mV. Transmitters are often specified by their swing
into a matched load instead, and such a part would put ±400 mV on the pads and ±100 mV on in0, twice
the specification's swing. With the ratio at 0.25, twice the swing is ±100 mV at in0 (a ratio of
0.30 to 0.33, once planned, would have given ±120 to 132 mV), and a ratio of an eighth is exactly
half of the present one (6 dB).

``make swing-range`` (outside CI) sweeps the pads' DC drive at tt, ss and ff with tap 0 at full
scale and reads the line from in0 to in4, the first stage, tap 0's output current and the summer.
Each stage's offset loop is held at its zero-input state, as its 4 kHz sense filter holds it at
signal rates. It then runs the lane at tt at 0.5, 0.71, 1, 1.41 and 2 times the swing, each trained
on the model at its own swing.

The lane at tt carries PRBS7 with no error in 127 bits at every one of the five swings, from 400 to
1600 mVppd, with summer eyes of 36.5, 51.6, 72.4, 100.8 and 135.7 mV and widths of 0.84 to 0.87 UI
(schematic, in the table below). The range is therefore at least half to twice the specification's
swing at tt. Only the tt corner was run. At half the swing the eye is below the 50 mV that the
specification asks at ss, so the slow corner at reduced swing is not covered. The eye grows by 1.87
times, not 2, from 1 to 2 times the swing, because the line and the summer compress. The table
below is from the schematic, at the commit it names.

.. include:: swing_range.rst

The delay cells and the summer load compress first, together. One stage holds 1 dB up to 1.40 times
the swing at tt, but four in series only up to 0.73 times (0.63 at ff and 0 °C, 1.18 at ss and 100
°C). Tap 0's quad is the most linear block, within 1 dB of its own transconductance up to 2.11 times
the swing at tt (2.12 at ss, 2.48 at ff), and the summer turns its current into a voltage that is 1
dB short at 0.70 times (0.60 at ff), because the cross-coupled pair's negative conductance falls
with the swing. The DC sweep agrees with the line bench's step at 1.1 times the swing: 2.04 dB at tt
by both, 0.88 against 0.78 dB at ss and 100 °C, and 2.56 against 2.90 dB at ff and 0 °C (the line
bench on commit 63c8fe5, as in Results). At twice the swing the line is 4.84 dB and the summer 4.14
dB short of linear at tt. The lane still carries the data there, with its taps trained on the model
from pulse decks run at that swing, and an eye almost twice the nominal one.

Should a corner or a longer run fail at twice the swing, it can be carried only ahead of the line,
because in0 takes the full swing before any trim and a lower line gain cannot help. A termination ratio that can be switched to an eighth puts
±50 mV on in0 at twice the swing, where the slice runs today. The switch must not move the 50 Ω,
and at the termination's common mode (0.86 vdd) it is a PMOS with its gate at vss, because an NMOS
would have only 0.1 V of gate drive there. We sized two arrangements at ss, where a fin's
on-resistance is highest (10.9 kΩ):

- A tap select splits the 12.5 Ω resistor into two halves and takes in0 from either tap. Its
  switches carry only in0's gate current, so each may add the divider's own source resistance at
  in0 (10.9 Ω). That is 996 fins and 180 fF a side at in0 for one switch on and one off. Behind
  37.5 Ω it lowers the return loss from 12.95 to 12.51 dB at ss (worst of the termination's spread),
  and with the divider it puts a pole near 40 GHz at in0 ahead of the line's own load.
- A shorting pair moves 6.25 Ω from the bottom resistor to the top one. Its switches carry the
  termination's current, and at a tenth of the 6.25 Ω they short they need 17,429 fins and 3.2 pF a
  side, far past the 83 fF that can be added at the pad at ss before the return loss reaches
  10 dB (106 fF at tt).

The tap select is therefore the lever for twice the swing. It was estimated from one switch's
characterisation, not built. Holding the line within 1 dB at the specification's swing by the ratio
alone would need a ratio of at most 0.157 (from ff), which would cut the eye at ss roughly in
proportion to the ratio, as the ratio sweep in the design notes found, so the cells' linear range
is the other lever.

Logic
-----

``pufir_logic`` (``rtl/``) finishes the deserialising and trains the slice. ``rx_gearbox`` is its
only 2 GHz logic: it captures on the rising edge of ck2g the nibbles that ``des_1to4`` launched on the
falling edge, interleaves the two halves into 32-bit data and error words, and divides ck2g by four
for the word clock. Everything else runs on the word clock (500 MHz) behind one asynchronous reset.
The engines read the gearbox's words from registers on the word clock, one word cycle after the
gearbox loads them.

After reset the codes hold their register values. Before setting CTRL bit 0, write CURSOR with the
sampled tap (bits 6..4) set to the tap whose pulse peaks nearest the sampling instant (tap 0 on this
slice, 0x1501) and TRIM_RATIO with 16 times the threshold step over the slicer trim step, as the
model bench does. From the reset values, whose sampled tap is tap 1, training on the model at ss
can fail. Setting CTRL bit 0 starts the sequencer, which runs these phases, each with its own
time-out in word cycles:

#. Offset calibration with every weight at zero: the summer trim from the four slicers together,
   then each slicer's trim in turn until its decisions balance, then all four together with the
   cursor tap alone at its code. One 16-bit population count serves every step, on one slicer's
   half of a word at a time.
#. Sign-sign LMS on the positive level. The cursor tap is held at code 21 of 31, the tap whose pulse
   peaks at the sampling instant is left to the search, and the others adapt one a word in turn on
   samples whose data matches the threshold's sign. Each leaks one LSB toward zero on every 2^L-th
   of its own updates (see LMS votes below).
#. The eye-opening search. The error slicers and the threshold DAC measure the lowest +1 level over
   a 32-word window, counting 127 bits of every 128, and a step of two codes on one or two taps is
   kept only if the count of +1 samples under the threshold falls.
#. The positive and negative levels, and a shift of all four slicer trims by their midpoint, one
   trim every other word.
#. A short pass on the threshold, then a check of the PRBS7 checker over 64 words.

STATUS names the phase that is running and, after a failure, the phase that failed. When offset
calibration stops because a code would pass its end stop, bit 11 is set as well, which tells it apart
from the phase's time-out. A slicer trim reaches ±127 steps. The calibration time-out of 4,096
words covers the four slicers walked in turn, each up to 127 steps of six words (four to settle and
two to measure) and a few more for its reversals. The PRBS7 checker seeds its reference once from the stream and then runs free, so each bit error counts once,
and a word with no ones or no zeros counts as an error.

LMS votes
~~~~~~~~~

One vote datapath serves the adaptive taps one word each in turn, and votes on the eight middle bits
(12 to 19) of that word. The served taps are the five less the cursor and the sampled tap, both set
in CURSOR. When they are the same tap (tap 1 after reset), four taps are served in a five-word cycle
whose fifth word is idle, and when they differ three taps are served in a three-word cycle. A tap's
windows then start 160 bits (33 mod 127) or 96 bits (−31 mod 127) apart on the PRBS7 pattern, so that
23 or 37 of its turns cover all 127 positions and consecutive turns never overlap. A four-word cycle
would be 128 bits, 1 mod 127, and would need 120 turns.

The regressor is the decision (k − s) half UIs before the voting bit, where k is the tap and s the
sampled tap, or the shared sign of the two decisions around a half-UI offset, and a bit whose two
decisions differ does not vote. Both lie at most two UIs from the voting bits, so they are in the
same word. Each served tap keeps its own 9-bit running vote sum and 3-bit update count between its
turns, and moves one step when its sum reaches 2^D, where D is the tap decimation in the LMS
register (2 after reset). On every 2^L-th update the weight first moves one LSB toward zero. A
decimation above 7 acts as 7, for the level too. L runs from 0 to 3, and 4 to 15 turn leakage off.

As LMS starts, the sequencer writes a sampled tap that it finds at zero to half the cursor's code
made even (10 after reset). With the cursor alone the decisions would sit halfway between two bits
whenever the sampled tap is another tap, and the checker could lock onto the pattern a bit off. The
taps at half-UI spacing leave LMS a valley of solutions that all cancel the same post-cursor, and
the leak settles it where the weights' magnitudes sum lowest, which puts most of the correction on
w2. From the cursor's own code (20) that needs w2 past −31, so LMS would end on its end stop. From
10 it ends at −23 from either start point. The search then raises the sampled tap in steps of two,
so it stops at 30, and it takes three passes to do so.

The level votes on every bit of every word, because every tap's error sign is read against it. It
counts the samples of the threshold's sign that land beyond the threshold and takes twice that count
less 16 as its vote, so one population count serves the level and the search. Its median moves by
0.4 %, because PRBS7 carries 64 ones in 127 bits. A level phase ends with no threshold write in
flight, because the sequencer captures the level in the word after the phase's done, and no write of
the adaptation reaches a code outside the phases that adapt. A level pushing against its far end
stop (63, or −63 for the negative level) counts that push as a reversal, and the search's step never
takes the threshold past 63. One code is written a cycle, so a level update due in the same word as
a tap's waits a word in its sum.

The search window is a whole number of four-word groups from 4 to 64 words (32 after reset), and the
last bit of each group is dropped. A group then counts 127 bits in a row, one PRBS7 period, so every
window counts each position equally often and holds exactly 64 +1 samples a group. The search counts
the +1 samples above the threshold in 11 bits, a candidate is kept when that count rises, and no
misses is a count of 64 a group. A candidate moves its one or two taps one write a word, and a
refused one is moved back the same way.

The LMS phase stays at 2,048 words with TIMEOUT_LMS at twice it. The logic bench prints each tap's
measured words per LSB over the first half of its travel in the LMS phase, for taps that travel 4 LSB
or more: 9.4, 18.4 and 9.6 words for w2 at tt, ss and ff (commit d0714cb), so full scale (31 LSB)
takes at most about 570 words, under a third of LMS_WORDS. w3 and w4 move less than 4 LSB in the
LMS phase.

The stock flow's synthesis with the hierarchy kept (``TMPDIR=/tmp make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/synth SYNTH_HIERARCHICAL=1
SYNTH_MINIMUM_KEEP_SIZE=0 synth``) gives each module's cells in the table below, so that a module is
not merged with its neighbours. The flattened count is the flow bench's own synthesis. At commit
63c8fe5 ``lms_adapt`` and ``eye_search`` took 4,707 of the 10,974 cells. The adaptation now serves
one tap a word on eight bits and shares one population count with the search, and the other modules
keep each code at its own width, keep the time-outs as log2 and walk the slicers one at a time.

.. list-table:: Synthesised cells by module, hierarchy kept
   :header-rows: 1

   * - Module
     - 63c8fe5
     - ba234fb
     - a1f2b2f
   * - rx_gearbox
     - 454
     - 345
     - 345
   * - rx_regs
     - 1,694
     - 1,390
     - 1,381
   * - offset_cal
     - 1,309
     - 880
     - 855
   * - train_seq
     - 1,388
     - 1,304
     - 1,350
   * - prbs7_check
     - 618
     - 618
     - 618
   * - lms_adapt without eye_search
     - 2,906
     - 3,043
     - 1,604
   * - eye_search
     - 1,801
     - 1,794
     - 693
   * - pufir_logic's own logic
     - 804
     - 893
     - 893
   * - all, hierarchy kept
     - 10,974
     - 10,267
     - 7,739
   * - pufir_logic, flattened (flow bench)
     - 9,060
     - 8,075
     - 6,271

In ``rx_gearbox`` the shift registers run free without a reset. In ``rx_regs`` each code is kept at
its own width and the phase lengths and time-outs as log2. ``offset_cal`` walks one code at a time
on one population count and one adder, and ``train_seq`` shifts the slicer trims one at a time on
one subtractor. The 8-bit slicer trims add to ``pufir_logic``'s own sign-and-magnitude outputs.

.. list-table:: Ports of pufir_logic
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ck2g
     - in
     - 1
     - 2 GHz clock from ``des_1to4``
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - q0, r0, q1, r1
     - in
     - 4 each
     - data and error nibbles of each half, bit 0 the oldest
   * - ck_word
     - out
     - 1
     - word clock, ck2g divided by four
   * - rx_data, rx_error
     - out
     - 32 each
     - data and error words, bit 0 the oldest, even bits from the ck0 half
   * - reg_addr, reg_wdata, reg_wen
     - in
     - 6, 16, 1
     - register bus on ck_word
   * - reg_rdata
     - out
     - 16
     - read data, one word cycle after the address
   * - train_busy, train_done, train_fail
     - out
     - 1 each
     - training state
   * - dt
     - out
     - 4
     - delay trim
   * - w0s..w4s, w0b..w4b
     - out
     - 1 and 5 each
     - weight sign (high for positive) and magnitude
   * - st
     - out
     - 7
     - summer trim, bit 6 the sign
   * - sd0t, se0t, sd1t, se1t
     - out
     - 8 each
     - slicer trims, bit 7 the sign and bits 6..0 the magnitude
   * - ths, thb
     - out
     - 1, 6
     - threshold sign and magnitude

.. list-table:: Registers (codes are two's complement in the registers)
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Function
   * - 0x00
     - CTRL
     - 0
     - bit 0 start, bit 1 skip calibration, bit 2 final pass adapts the taps, bit 3 checker
       restart, bit 4 skip the search
   * - 0x01
     - STATUS
     - 0
     - bits 3..0 phase, 7..4 failed phase, bit 8 busy, 9 done, 10 fail, 11 offset calibration
       stopped at an end stop
   * - 0x02
     - DELAY_TRIM
     - 8
     - delay trim, 0 to 15
   * - 0x03 to 0x07
     - W0 to W4
     - 0 (W1 21)
     - tap weights, −31 to 31
   * - 0x08
     - SUMMER_TRIM
     - 0
     - −63 to 63
   * - 0x09
     - THRESHOLD
     - 0
     - −63 to 63
   * - 0x0A to 0x0D
     - SD0, SE0, SD1, SE1
     - 0
     - slicer trims, −127 to 127
   * - 0x0E
     - CURSOR
     - 0x1511
     - bits 2..0 held tap, 6..4 sampled tap, 12..8 cursor code (written before training, see
       Logic)
   * - 0x0F
     - LMS
     - 0x1421
     - bits 2..0 step, 7..4 log2 of the tap decimation in votes, 11..8 log2 of the level
       decimation in word votes (each 0 to 7, more acts as 7), 15..12 leakage shift L (a leak every
       2^L updates of a tap, 8 and more for none)
   * - 0x10
     - SEARCH
     - 0x3220
     - bits 7..0 window in words (more than 127 acts as 127), 10..8 step, 14..12 passes
   * - 0x11 to 0x17
     - TIMEOUT_CAL, LMS_WORDS, TIMEOUT_LMS, TIMEOUT_SEARCH, TIMEOUT_LEVEL, CHECK_WORDS,
       TIMEOUT_CHECK
     - 12, 11, 12, 14, 10, 6, 8
     - bits 3..0 log2 of the phase length or time-out in word cycles (4,096, 2,048, 4,096,
       16,384, 1,024, 64 and 256 after reset)
   * - 0x18
     - TRIM_RATIO
     - 19
     - slicer trim codes per threshold code, in sixteenths (written before training, see Logic)
   * - 0x19 to 0x1E
     - PRBS_ERRORS, PRBS_WORDS, LEVEL_POS, LEVEL_NEG, SEARCH_STEPS, WORD_COUNT
     - 0
     - read only

Every code register can be read and written at any time, and a write overrides what the
sequencer last set. A write past a code's range is held at its end (the delay trim takes the low
four bits).

The logic bench (``python -m pufir.logic_bench``, run once by signoff, on Icarus under cocotb)
closes the logic's loops around the front-end model. Its cases read the front-end responses in
``tests/cases/``, which come from the block decks of an earlier design of the summer, delay line and
slicer (see that folder's README), so the codes below differ from the lane's.

.. list-table:: Logic bench
   :header-rows: 1

   * - Case
     - Result
   * - training at tt, ss and ff
     - done in 10,524, 12,541 and 9,726 word cycles, 0 checker errors, 0.960, 0.946 and 0.906 of
       the reference eye
   * - calibration that cannot succeed (300 mV on sd0 at tt, 2 mV steps)
     - ends as failed:cal_slicers:end_stop after 806 word cycles, with that trim at 127
   * - 210 mV on sd0 at ss, 1.7 mV steps
     - done in 11,210 word cycles, 0.894 of the reference eye, sd0 trim at 123, data slicers
       −0.53 and −1.00 LSB off
   * - −230 mV on se1 at ss, 1.7 mV steps
     - ends as failed:cal_slicers:end_stop after 884 word cycles, with that trim at −127
   * - two start points, LMS alone
     - codes 1 LSB apart, w2 at −23 from both
   * - training from the best codes
     - keeps 0.995 of their eye
   * - a tap offset shifting the summer by 20.7 mV at the final weights
     - data slicers end −0.63 and +0.37 LSB off
   * - an all-zero stream
     - 15 errors counted over 14 words
   * - one flipped bit
     - counted once
   * - the level beyond the threshold's reach (a threshold step of 1/80 of the lowest +1 level)
     - done, levels 63 and −63, no wrap from the end stop, no threshold write as a level is
       captured or outside a phase that adapts
   * - reset in Icarus
     - 0 unknown output bits of 192, during reset and after

The table is from the logic bench on the model at commit d0714cb (``signoff sim signoff/pufir.toml
logic``, 111 CPU-seconds). The two slicer-offset cases at ss take a trim step of 1.7 mV, which puts 127 steps at
216 mV, so the first offset must be trimmed and the second must stop at the end stop before its
phase times out. Before the taps were served in turn (commit e2f9c39) training took 7,518, 7,293
and 7,860 word cycles to 0.941, 0.942 and 0.972 of the reference eye, LMS from the two start points
ended 1 LSB apart, and training from the best codes kept 0.991 of their eye.

In the CI run of commit 401dc9e, before the taps voted on eight bits a word, the same cases
trained in 5,699, 7,323 and 5,285 word cycles to 0.920, 0.904 and 0.885 of the reference eye, LMS
from the two start points ended 0 LSB apart, and training from the best codes kept 0.971 of their
eye. The engines take the gearbox's words a word cycle after the gearbox loads them (see Logic
layout).

The planted logic fault (``tests/faults/lms_error_sign.patch``, the LMS error's sign inverted) is
caught by this bench in the sign-off run (see Planted faults). At commit d0714cb six of the
twelve cases fail with it (``signoff sim signoff/pufir.toml logic`` on a patched copy).

On the model bench at commit d0714cb (``signoff sim signoff/pufir.toml model --corner C``) the logic
trains to 0.968, 0.964 and 0.970 of the reference eye at tt, ss and ff in 11,644, 8,646 and 9,515
word cycles, with no code at an end stop (w2 at −29, −30 and −28), and the model's eye is 34.4, 27.8
and 34.5 mV. The bench took 145, 140 and 190 CPU-seconds a corner with its block decks.

On the model bench in the CI run the logic trains to 0.937, 0.956 and 0.970 of the reference eye at
tt, ss and ff (0.985 at ff in the run of commit a07d2fe), against 0.960, 0.936 and 0.941 in the CI run of commit
401dc9e, before the taps voted on eight bits a word. At ss w2 ends at its end stop (−31), and no
other code ends at one. Training takes 9,700, 12,189 and 9,515 word
cycles (19.0 to 24.4 µs of the slice's time), and the bench spends 28 to 34 CPU-seconds a corner
beyond its block decks (commit e2f9c39), most of it training in Icarus. The trace below is drawn
from the model bench at tt in the CI run.

.. image:: training_tt.png

Logic layout
~~~~~~~~~~~~

The logic is placed and routed by the kit's stock OpenROAD flow on asap7, run by the flow bench
(``python3 -m pufir.flow``, or ``make flow``) with ``flow/config.mk`` and ``flow/pufir_logic.sdc``.
Yosys synthesises it with its built-in slang front end on the slow corner's Liberty. Placement, the
clock tree and timing repair see both corners at once. The bench then times the routed design, with
the parasitics that OpenRCX extracts from it, at each corner in a session of its own, with a 5 %
derate early and late on every cell and net.

The bench runs the flow in three stages and stops at the first stage that fails, so that a bad
floorplan costs minutes rather than the whole flow. After the floorplan it prints the synthesised
cell count and the floorplan density, which is the density that the cells would have if spread
evenly over the core's free area. The placer sets the flow's target density of 0.60 aside when that
figure is higher, so a higher figure means that the floorplan is too small for the flow's settings,
and the bench stops before placement. After global routing it prints the global router's
overflow, and stops before detailed routing if there is any. The rows that a stopped bench leaves
without a figure fail.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
   * - die and core
     - 55.5 by 55.5 µm die, 51.4 by 51.3 µm core (2,637 µm²)
   * - core utilisation, placement density
     - 45 % at the floorplan, 49 % when routed, 0.60
   * - slow corner
     - the kit's SS Liberty at 0.63 V and 100 °C
   * - fast corner
     - the kit's FF Liberty at 0.77 V and 0 °C
   * - synthesis
     - slow corner, no half- and full-adder mapping
   * - hold and setup repair margins
     - 20 ps each
   * - run
     - one thread up to global routing and 2 in the detailed router, seed 1, at most 20
       detailed-routing iterations, one free site each side of every cell in detailed placement

The kit's corners are ±10 % of 0.7 V, wider than the specification's ±5 %.

.. list-table:: Timing constraints
   :header-rows: 1

   * - Item
     - Constraint
   * - ck2g
     - 500 ps clock at its port; only ``rx_gearbox`` runs on it
   * - ck_word
     - ck2g divided by 4 (2,000 ps), created on the inverter behind the gearbox's word-clock register
   * - q0, r0, q1, r1
     - launched on the falling edge of ck2g, 60.4 ps after it at most and 30.8 ps at least: the
       deserialiser bench's nibble delays at ss and ff (schematic)
   * - gearbox words into ck_word
     - two ck2g cycles for setup and for hold, as the words load where the word clock falls
   * - reg_addr, reg_wdata, reg_wen
     - 800 ps at most and 0 at least after the word clock
   * - rx_data, rx_error, reg_rdata, train_busy, train_done, train_fail
     - 500 ps of the host's setup, 0 of its hold, on the word clock
   * - the slice's codes
     - no timing (DAC and trim inputs that settle over many word cycles)
   * - rst_n
     - no timing (asserted asynchronously, released through a synchroniser in each domain)
   * - ports
     - driven by a BUFx4, loaded with 2 fF

.. list-table:: Routed logic (flow bench, routed layout with extracted parasitics)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - floorplan density
     - 0.530
     - at most 0.60
   * - global-route overflow
     - 0 tracks
     - 0
   * - route violations after detailed routing
     - 0
     - 0
   * - setup slack, slow corner
     - 109.14 ps
     - at least 0
   * - hold slack, slow corner
     - 54.54 ps
     - at least 0
   * - setup slack, fast corner
     - 179.21 ps
     - at least 0
   * - hold slack, fast corner
     - 24.27 ps
     - at least 0
   * - synthesised cells
     - 6,320
     - aim 8,270 (stretch)

The figures are from the flow bench in the CI run named in the README, on the routed layout. The
cells include tap cells, tie cells (each register's unused asynchronous set or reset), clock buffers
and repair buffers, which were 572, 922, 85 and 593 in the CI run of commit a07d2fe, before cells
were spaced in detailed placement. The first layout, before the taps voted on eight bits a word,
had 16,539 cells from 14,697 synthesised, with slacks of 94.95 and 59.47 ps at the slow corner (CI
run of commit 401dc9e). With the adaptation served one tap a word in turn and the cuts outside it,
the synthesised logic is 6,320 cells, under the aim of half that first layout.

The flow took 31.1 CPU-minutes in its steps in the CI run, and its detailed router 24.9 of them on
two threads (13.0 minutes), against 70.3 and 56.7 for the 9,060 synthesised cells of the CI run of
commit ceb9ef4, whose router's first two passes took 19.3 and 21.7 CPU-minutes. A free site each side of every cell
in detailed placement cut its pin access from 5.5 to 0.5 CPU-minutes, and one thread up to global
routing cut that stage from 16.8 to 8.0 (design notes, Detailed routing time).

.. list-table:: Flow steps (CI run)
   :header-rows: 1

   * - Stage
     - Flow steps
     - CPU-minutes
   * - floorplan
     - synthesis, floorplan, taps, power grid
     - 1.9
   * - global routing
     - placement, clock tree, repair, global routing
     - 8.0
   * - the rest
     - detailed routing (56.7), fill, final report
     - 60.4

The flow bench on commit a1f2b2f (``signoff sim signoff/pufir.toml flow``), the joined logic before
its reset values changed, synthesised 6,271 cells and routed 7,502 cells of 894 µm² at a floorplan
density of 0.53, with no global-route overflow and no route violations. Its slacks were 120.94 and
54.58 ps (setup and hold) at the slow corner and 173.68 and 23.37 ps at the fast corner, and the
routed netlist was proved equivalent to the synthesised one. Its steps took 30.7 CPU-minutes, 24.7 of
them in the detailed router on two threads (12.8 minutes), 1.3 in global routing, 0.9 in the clock
tree, 1.2 in the final report and the rest under a minute each, and the bench ran for about 20
minutes.

The stock flow's ``make lvs`` stops at once on asap7, because the platform has no CDL netlists of its
cells and no LVS deck, so the layout is not compared with a netlist. The flow bench stands in with an
equivalence check: yosys-abc's dprove proves on a miter that the netlist written from the routed
database does what the synthesised netlist does, and the bench fails if it is not proved. That covers
every cell and connection that placement, the clock tree, repair and routing left in the database,
but not the drawn shapes of the GDS. The row stands in ``signoff/pending``.

.. figure:: logic_layout.png
   :width: 50 %

   The routed logic of the CI run, metals M2 to M7 (``make layout-plot FLOW_RUN=RUN``, with RUN the
   flow bench's run folder).

Energy
------

The lane measures 0.325 pJ/bit at tt (5.2 mW at 16 Gb/s), from the supply current over the 127
compared bits, with the bias reference drawn from the same supply. That is a fifth of the
specification's 1.6 pJ/bit and meets the 1.0 pJ/bit stretch row. The largest parts are the four delay
stages (0.69 mW each at tt, line bench) and the five taps, whose tails add up to 392 fins at about
3.2 µW a fin at tt (51 µW in the 16-fin cursor, summer bench), 1.25 mW together. The cross-coupled
pair draws about 0.2 mW a side at ss.

Planted faults
--------------

Each planted fault is a patch that ``signoff run`` applies to a copy of the project, and each must
turn a passing row into a failing one. Each patch's first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that must fail
   * - ``lms_error_sign``
     - the sign-sign LMS update takes the error's sign inverted
     - logic_failures (logic bench): eight of the twelve cases fail in the CI run
   * - ``summer_load_half``
     - the summer load resistors at 500 Ω for 1 kΩ
     - model_eye_height_ss (model bench): the summer's gain falls and the model's eye at ss is
       46.4 mV against 50 in the CI run, where the clean slice gives 51.2 mV. From the CI run of
       commit af65046 until the taps were sized by the reference eye it was a listed miss, because
       its row then, trained_end_stops, missed on the clean slice too
   * - ``wdac_bits_swapped``
     - the weight DAC's code buffers of bits 2 and 4 take each other's code bit, so codes 8 to 11
       give less weight than codes 4 to 7 (0.34 to 0.47 of full scale against 0.65 to 0.75 at ss)
     - tap_weight_monotonic (tap bench): the tap's weight steps down at codes 8, 16 and 24, 3
       magnitudes against 0 at every corner in the CI run. It was caught by trained_eye_ratio until
       the sequencer started the sampled tap at half the cursor's code, after which training passed
       the weak codes (0.873 at ss, design notes, Swapped weight DAC bits no longer caught)
   * - ``logic_floorplan_small``
     - the logic's core utilisation typed as 75 % for 45 %
     - flow_floorplan_density (flow bench): 0.88 against 0.60 in the CI run, so the bench stops
       before placement
   * - ``quad_fins``
     - one unit of one device of every tap's quad with 8 fins more than the other three units (10
       against 2 in the cursor, which the tap bench measures, so that device has 16 fins against 8)
     - tap_cin_change (tap bench): the input capacitance then changes by 3.77, 2.52 and 5.01 % with
       the weight's sign at tt, ss and ff in the CI run, against 2 %

Crossed corners
---------------

Each block's shortest bench was run once outside CI (``make crossed``, 2026-12-20) at the crossings
that the specification's ranges allow: ss at 0 °C, ff at 100 °C and 0.665 V, ss with resistors and
capacitors 15 % low, and ff with them 15 % high. The benches ran as each block reached its present
design: rl, summer, tap and tap_transfer on commit 02603c7, whose delay stage and slicer are the
earlier ones, line and delay on commit 6b49bba, and slicer_func, clock and des on commit 03747f3.

.. list-table::
   :header-rows: 1

   * - Crossing
     - What missed
   * - ss, 0 °C
     - stage loss 2.07 dB against 2 dB (line, at its code 5, where the stage is 33.6 ps). At the ss
       code the stage is 31.2 ps with 1.79 dB (delay). Every other row of rl, summer, tap,
       tap_transfer, delay, clock and des is met.
   * - ff, 100 °C, 0.665 V
     - nothing: rl, summer, tap, tap_transfer, line, delay, clock and des meet their rows.
   * - ss, R and C 15 % low
     - stage gain 0.229 to 0.544, because the input pairs' gm saturates below the 1/R that the gain
       loop asks, and tap delay 22.8 ps at the ss code, because the trim table is keyed by process
       alone. rl, summer, tap, tap_transfer, clock and des meet their rows.
   * - ff, R and C 15 % high
     - tap delay 42.3 ps at the ff code and stage loss 2.96 dB at the line bench's code 5, because
       the trim table is keyed by process alone. Codes 0 and 1 give 29.9 and 32.0 ps with 1.67 and
       1.90 dB (delay). The stage gain reaches 1.05. rl, summer, tap, tap_transfer, clock and
       des meet their rows.

The slicer's own bench decided its inputs at every crossing. signoff refuses a cscale setting on the
clock and deserialiser decks, whose own text never names it although their cells use it, so
``pufir.crossed_decks`` (part of ``make crossed``) reruns the decks that signoff composed at ss and ff
with resistors and capacitors 15 % low and 15 % high, on commit 0bd44e3. The clock's duty cycle is
51.10 % and 51.39 %, and the deserialiser decides all 80 bits at both. The unchanged reruns gave
signoff's own figures. The line's misses stand in ``signoff/pending``, and the design notes give
their causes and the attempts on them (Gain loop at its floor with R and C 15 % high, Gain loop at
its ceiling with R and C 15 % low, Trim code at the passive crossings, Stage loss at the line
bench's trim code).

Margins
-------

No analog block of the slice is drawn, so each wire load doubled stands in for the layout's
parasitics. ``make wire-loads`` runs every corner bench at tt, ss and ff with the wire loads as
specified (0.15 fF on every net) and again with each doubled (0.3 fF), and writes the table below.
The logic bench has no corners and no wire loads, and is left out. ``signoff sim`` refuses a doubled
wire load on the eight deck benches, whose own text never names it although their cells do, so those
decks are rerun by ``pufir.wire_loads`` from the deck that signoff composed, with only the wire load
changed. Each is also rerun unchanged, and a rerun that does not give signoff's own figure is noted
under the table. The run is on the schematic. The design aims every binding row at 25 % margin at
its worst corner. The table comes from ``make wire-loads`` on commit 21c412e, with the
deserialiser bench run again on commit 8c4fcf1, whose doubled case then takes twice the
specification's wire load rather than twice the run's own. The CI run's own figures are in Results,
and the rows under 25 % in that run follow the table.

.. include:: margins.rst

Rows under 25 % at their worst corner, with the wire loads as specified, in the CI run of commit
21c412e:

- eye_height_ss is 50.5 mV at ss against 50 mV (1.1 %) and model_eye_height_ss 51.2 mV (2.3 %).
  The gain budget gives what holds the eye at ss, and the eye against the pole what a lower pole
  would give.
- stage_gain_low and stage_gain_high bound one window, 0.95 to 1.0. The replica loop holds the
  stage gain between 0.953 (ss, 100 °C) and 0.998 (ff, 100 °C), a spread of 90 % of the window,
  so no centring leaves 25 % at both ends. A tighter window needs the gain loop to cancel its own
  offset (see line_gain_mismatch in the design notes).
- stage_loss is 1.84 dB at ss against 2 dB (8 %). The line bench holds trim code 5 at every corner,
  while the slice runs ss at code 4. The loss and the delay both come from the cells' load
  capacitance, so a lower loss at the same delay needs more current.
- tap_delay is 30.9 ps at ff, 12 % inside its window at either end, which is as centred as the
  window allows about T/2.
- summer_common_mode is 0.468 V at ss against 0.45 V. The common-mode loop's reference is 0.75 of
  the supply, and a higher summer common mode would leave the bleeders and the quads less headroom.
- summer_cc_ratio_seeds is 0.583 at ss against 0.6 (3 %), and the nominal ratio at 0 °C 0.51
  (15 %). The pair is made as strong as the worst seed allows, because its strength raises the eye.
- clock_duty is 51.07 % at ff, 1.8 % of its value inside the 52 % limit and 0.93 points from it.
- trained_eye_ratio is 0.955 at ss against 0.8. It is a ratio to the best eye, so it cannot exceed 1.

With the wire loads doubled, these rows miss:

- eye_height_ss, 49.8 mV at ss against 50 mV, while the lane still carries PRBS7 with no error in
  127 bits at every corner. The model's eye at ss is 50.5 mV with the loads doubled.
- stage_loss, 2.10 dB at ss at the line bench's code 5 (2.26 dB in the run before the taps were
  sized by the reference eye). The extra 0.15 fF on each cell's nets adds about 2.3 ps to each stage
  at the same trim code (33.1 ps at ss). A layout would be trimmed again on its extracted netlist,
  which the trim table (``python -m pufir.trim_table``) allows. On commit 6b49bba, with the loads
  doubled, ss code 1 gave 30.98 ps and 1.74 dB on the delay bench.

The deserialiser, which lost 20 of 80 bits at ss with the loads doubled before its halves were made
synchronous (design notes, Hold-register load on the shift with the wire loads doubled, and
Synchronous deserialiser halves), now decides every bit at every corner with them, and its window
is 80, 78 and 64 ps at tt, ss and ff. No trained code reaches an end stop with the loads doubled,
where w2 did at ss in the earlier run. Every row missed here stands in ``signoff/pending``.

The model's margin at an estimated 1e-12
(1 mV rms noise and 0.02 UI rms random jitter) is scanned over the sampling instant below, from the
model bench at each corner in the CI run named in the README.

.. image:: margin_scan.png

Error ratio
~~~~~~~~~~~

Besides the statistical eye, the model bench decides 10^6 PRBS7 bits one at a time on the trained
summer response. Each bit is sampled at t_m with its own Gaussian jitter of 0.02 UI rms (1.25 ps)
and carries its own Gaussian noise of 1 mV rms at the summer, which are the noise and jitter that the
margin assumes, both drawn from fixed seeds. It is decided against its data slicer's trip point as
trained, referred to the summer, so the slicers' and the summer's offsets and trims and the taps'
offsets at the trained weights all count. The bench prints the errors counted (``long_errors``), the
bits (``long_bits``) and the upper bound on the error ratio at 95 % confidence that the count allows
(``long_rate_bound``). No row of the specification asks for these figures. No error in 10^6 bits
bounds the ratio only below 3.0e-6, so every ratio below that is an estimate.

.. list-table:: Bit by bit (model, 1 mV rms noise, 0.02 UI rms random jitter)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - errors counted in 1,000,000 bits
     - 0
     - 0
     - 0
   * - bound on the error ratio at 95 % confidence
     - 3.0e-6
     - 3.0e-6
     - 3.0e-6
   * - data slicers' trained trip point referred to the summer
     - 0.47 mV
     - 0.77 mV
     - 0.55 mV
   * - estimated error ratio at t_m
     - 2e-31
     - 7e-23
     - 1e-33
   * - sampling instants with an estimated ratio under 1e-12, on a grid of 1/64 UI
     - −0.17 to 0.17 UI
     - −0.13 to 0.14 UI
     - −0.19 to 0.17 UI

The figures come from the model bench at commit f9a1487 (``signoff sim signoff/pufir.toml model
--corner tt --out build/model_tt``, and the same at ss and ff), whose eyes, margins and codes were
those of the CI run of commit 6180cb4, before the adaptation was served in turn. They were not run
again on the present logic, whose trained codes differ (see Results). The bit-by-bit run takes 2.0 to 2.2 CPU-seconds a corner, and the lane bench,
which trains the same model, runs it too.

The bathtub below gives the estimated error ratio against the sampling instant at the trained trip
points, drawn (``python -m pufir.plots bathtub``) from the model bench's three runs in the CI run
named in the README, so its codes are the present logic's and not those of the table above. The estimate takes each
pattern level as Gaussian, with the jitter entering through the level's local slope, as the margin
does. To hold it against a count, the plot also runs each response at 6 mV rms of noise, where
2×10^5 bits count errors at every instant. On the model runs of commit f9a1487 the counted ratio
at tt and ss was 0.95 to 1.01 of the estimate at each of the 17 instants, and it was not read out
again for the present plot. The slope's linear term falls short where the jitter alone
reaches the tails: at three times the assumed jitter (0.06 UI rms), 0.2 UI before and after t_m,
the count on the tt response was 3.9 and 1.8 times the estimate (12 and 11 errors in 2×10^5 bits,
``pufir.eye.long_run`` against ``pufir.eye.error_ratio`` on that run's ``response.txt``).

.. image:: bathtub.png

Changes from the original
-------------------------

The original is the seven-tap distributed transversal equaliser of *Integrated Transversal
Equalizers in High-Speed Fiber-Optic Systems* (IEEE Journal of Solid-State Circuits, December 2003),
Sections II.B and III.

.. list-table::
   :header-rows: 1

   * - Original
     - pufir
     - Why
   * - SiGe HBTs, 10 Gb/s
     - ASAP7 FinFETs, 16 Gb/s
     - the target process and rate
   * - LC artificial lines, 50 ps a stage
     - six CML cells a stage, 31.25 ps, trimmed by a 4-bit code, held at unity gain by a replica
       loop, and each stage cancelling its own offset with a slow loop
     - ASAP7 has no spiral inductors, and a DC-coupled line of 24 cells builds up mismatch offset
   * - seven taps
     - five taps over 0 to 2 UI
     - enough for 14 dB, at less power
   * - output line adding delay
     - one lumped summer with bleeders under common-mode feedback
     - the summer is small at 7 nm, and 0.7 V leaves no room for the DC drop of five tails
   * - data on the lower pair, weight by tail current, sign by the quad
     - data on the quad in moderate inversion, constant tail, weight and sign on the lower pair
     - output common mode and line loading stay constant at every weight
   * - weights set by hand
     - sign-sign LMS with leakage for the starting codes, refined by an eye-opening search, and
       offset trims, all in the logic
     - the original left adaptation to future work, and LMS alone settles near zero-forcing weights
   * - laser-trimmed terminations
     - untrimmed 50 Ω
     - no trim step in production
   * - emitter-follower buffers between the input line and each tap
     - the quad's gates sit on the line nodes directly, at a constant tail current
     - 0.7 V leaves no headroom for a follower, and a constant tail keeps the line's loading the same
       at every weight
   * - equalised output on an output line to the pads
     - four half-rate StrongARM slicers (data and error on each phase), two 1:4 deserialisers and the
       logic that trains the slice on a 500 MHz word clock
     - the slice is the receiver of a retimer lane, and the error slicers give the adaptation its
       error signs
   * - about 40 mW at 10 Gb/s (4 pJ/bit)
     - 5.0 mW at 16 Gb/s at tt (0.31 pJ/bit)
     - 7 nm devices at 0.7 V, and delay cells with kilohm loads in place of 50 Ω lines
