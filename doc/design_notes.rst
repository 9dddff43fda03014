Design notes
=====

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

Lane operating point with the wire loads doubled
   The lane's operating point failed at tt with every wire load doubled (time step too small at
   iref, after singular-matrix warnings inside the deserialiser's transmission gates). Starting
   values on the bias and each stage's loops found it, but then failed at ff with the loads as
   specified, and a shunt of 1 Gohm or a larger gmin each failed at one other case. Every variant
   that converged reached the same point (vctl equal to six digits). The lane runs without them
   first and, where that fails, once more from the starting values.

Maximum time step of 0.5 ps on the pulse decks
   ``.tran 0.5p`` sets the largest step too, and the small-signal pulse decks took 35 s a tap.
   They now let the truncation error choose steps up to 2 ps, while the lane deck holds 1 ps.

Block decks keyed apart by the bench's name
   The store keys of the lane's and model's block decks from the CI run of commit a07d2fe differed,
   so each bench would still have simulated every block deck. signoff's netlist for a command bench
   begins with a comment that names the bench (``* The cells of bench lane``), and the key covers
   every byte that a deck reads. The block decks now include a copy of the netlist without that first comment line
   (``block_cells.spice`` in the bench folder). ngspice reads no title from an included file, so the
   decks simulate exactly as before. The store was later removed because benches may share no
   results, and the copy keeps the comment line again. The model bench at tt now simulates its own
   seven block decks and took 121 CPU-seconds in all on commit b5d112f (``signoff sim
   signoff/pufir.toml model --corner tt``, schematic), against 20 on commit 63c8fe5 with the lane's
   decks taken from the store (run by hand in the lane bench's run folder).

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
   The first lane at ss got 53 of 127 bits wrong behind an open 5.0 mV eye, while tt and ff were
   error-free. The deserialiser bench showed the race: its shift register clock rose 26.4 to 26.7 ps
   after ck0, and 2 mV decisions reached the slicer output 29.9 to 37.1 ps after it. The shift
   registers now take each decision from the held output latch, clocked seven inverters after the
   falling edge of ck (about 90 ps after the decision at ss). With five inverters the registers
   changed only 4 ps after the trailing half's hold register loaded.

Slicer memory at ss
   On 2 mV at ss the slicer alternated, because da and db reached only 0.58 V of 0.665 V by the next
   clock edge and kept about 3 mV of the last decision. Six-fin reset devices, a four-fin equaliser
   between da and db and a 64-fin tail fix it and win back the delay.

Least-squares weights
   Least squares minimises the ISI's energy, not the worst level, and gave a quarter of the eye that
   the same pulse responses allow (7.7 against 29.8 mV at tt). The model's reference is now a linear
   program on the inner eye, t_m is where that eye is tallest, and the logic trains the codes.

Clock deck without the bias block
   The clock deck's operating point failed, because its reference current source was left
   floating once the bias block was taken out. The deck carries the receiver, four slicers and both
   deserialisers, and no reference current.

Transfer deck in gmin stepping
   The weight transfer deck fell into gmin stepping at most codes. It is one nested DC sweep driven
   by B sources, and the negative codes mirror the positive ones (code −31 is checked within 2 %).
   At ff most code steps still step gmin, so it costs about twice as much there.

Slicer trip point on a slow ramp
   Decisions alternate near the trip point, so the first one after the ramp crosses it is not the
   trip point. It is taken as the middle of the span from the first one to the last zero, at most six
   cycles wide.

Clock delay settling
   t_ck settles with a time constant of about 0.3 ns behind the input coupling. The clock deck stops
   at 0.8 ns and extrapolates from its last three edges by Aitken's rule, which gives 30.56 ps at tt
   against 30.6 to 30.7 ps from a 1.5 ns run.

Lane deck time step
   The lane deck ran at 1 ps. At tt on the same codes, 2 ps and 4 ps gave eyes of 29.56 and 29.10 mV
   against 29.66 mV, no errors and the same energy, for 80 % and 41 % of the CPU time, so the deck
   runs at 4 ps.

Slicer bench reading its parameters
   signoff joins a subcircuit's continuation lines before a command bench sees the netlist, so the
   slicer bench found no mismatch parameters and stopped at every corner. It now reads them from the
   whole ``.subckt`` line.

Divider bench over its time limit
   Seventeen 3 ns runs of the deserialiser did not finish in 15 minutes at any corner with every bench
   running at once. The divider decks select KLU, and the runs are shorter now (see Divider and
   deserialiser bench run time).

Behavioural stand-ins left behind
   The stand-ins of ideal sources and switches that first carried the lane script stopped running it
   once the clock deck carried the slicers and deserialisers: their ideal switches left the operating
   point without a solution, and they had no trims to measure. They were removed with the lane's
   option for them, because every deck now runs on the transistor blocks.

Parallel units in nominal decks
   The delay stages' offset error pairs are 48 and 16 one-fin units a side, so that the mismatch
   bench averages their threshold shifts, and the summer's bleeders are eight 12-fin devices a side.
   In the nominal lane they were a third of the line's devices, and the simulator evaluates each one.
   The lane and block decks now read a copy of the netlist in which each group of identical parallel
   units is one device of the summed fins and junctions (pufir.spice.merged_units). On the ASAP7 models
   both forms solve to within 0.1 µV on every pulse response, and the lane at tt gives the same eye,
   energy and agreement (0.74 %), with the pulse decks taking 15 to 16 against 26 to 27 CPU-seconds
   (``signoff sim signoff/pufir.toml lane --corner tt``, commit 5b8c7b4). The mismatch benches keep
   every unit. A first cut merged lines of a subcircuit that the netlist defines twice as if they were
   parallel, which doubled the threshold DAC's gates and left the clock deck with no operating point;
   groups are now kept within one definition.

   The comparison was made again at every corner. ``python3 -m pufir.merged_check --corner tt``
   (then ss and ff) copies the header and netlist that signoff composes for the model bench and runs
   the five taps' pulse decks once on that netlist and once on its merged copy. ``make merged-check``
   runs the model bench for those two files first. Each figure below is the largest difference
   between the two responses as a fraction of the tap's peak, over the whole response, at the peak,
   and at the sampling instant where the reference eye of the unmerged responses is tallest with the
   cursor at two thirds of full scale (within 4 ps of the model's t_m). The figures are from the
   schematic, on commit c461b28, with the inputs from ``signoff sim signoff/pufir.toml model
   --corner tt,ss,ff`` on commit 63c8fe5. The check allows 0.5 %.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Whole response, worst tap
        - Peak
        - Sampling instant
        - CPU-seconds of the five decks, unmerged and merged
      * - tt, 25 °C
        - 0.0007 % (tap 2)
        - 0.0003 %
        - 0.0003 %
        - 86, 66
      * - ss, 100 °C
        - 0.0008 % (tap 4)
        - 0.0004 %
        - 0.0002 %
        - 96, 73
      * - ff, 0 °C
        - 0.0066 % (tap 3)
        - 0.0019 %
        - 0.0018 %
        - 88, 60

   The largest, tap 3 at ff, is 0.48 µV on its 7.3 mV peak, so the nominal decks keep the merged
   netlist at every corner. ``make merged-check CORNER=ff`` on commit c461b28, with a model bench run
   of its own, gave the same ff figures to the last digit in 327 CPU-seconds.

Training at ff after the loop's compensation
   In the clean-clone CI run of commit ceb9ef4 the logic trained at ff to w0 to w4 of 28, 21, −23,
   −9 and 9, a model eye of 21.8 mV against the 26.0 mV that the weights allow (trained_eye_ratio
   0.838), and the lane's eye at ff fell to 20.8 mV. In the run of commit a07d2fe, before the delay
   stage's gain loop was compensated, the same training gave 26, 21, −30, −10 and 6 and 0.985. The
   reference eye and t_m at ff did not move (26.0 mV, 395.25 ps), so the pulse responses changed by
   little, and the sign-sign LMS and the eye search, which start from the same codes, ended at another
   point: w2 stops at −23 where the best eye wants −30. The row (at least 0.8) holds, and the model
   still agrees with the transistors within 4.9 %. Not yet investigated; the training trace is in the
   lane's run folder at ff (training.csv).

   In the clean-clone CI run of commit 6180cb4, with the taps sized by weight and the weight transfer
   driven through the line, the training at ff ends at 0.977 of the reference eye (w2 at −28) and the
   model agrees within 1.45 %. The cause of the 0.838 was not found; the fit of the transfer table at
   ff (4.86 % of model error before, 0.36 % with the transfer through the line on five equal taps)
   points at the old deck's stand-in stage.

Planted model fault that training survives
   With the retimed words the summer-load fault no longer drives w2 to its end stop, so another circuit
   fault was needed that the model bench catches on a met row. A fault that closes the eye makes the
   training fail its PRBS check, and the bench then stops with an error, which is no catch: the gain
   loop's error taken from the sum of the replica's output and input (the line dead beyond tap 0) and
   the weight DAC's bit order reversed both ended as failed:check. A fault that only moves the
   responses leaves the trained eye at 0.81 to 0.95 of the reference, with the largest weights a code
   or two short of their end stops: the threshold DAC's bit order reversed (0.888), one quad drain's
   junction area with e-12 for e-15 (0.811), the replica's last cell at one fin for four (0.949) and
   one replica load at 18.27 kΩ for 12.87 kΩ (0.954). A weight DAC that is not monotonic stops the
   code-by-code steps of training, while the reference eye, which takes any weight, stays. With bits 1
   and 3 swapped the ratio was 0.540, but its 11.7 mV eye is close to what the PRBS check passes. With
   bits 2 and 4 swapped it was 0.637 with a 13.8 mV eye, and that swap is the planted fault
   (``wdac_bits_swapped``). All at ss, on copies of commit 51f5c42 (``signoff sim signoff/pufir.toml
   model --corner ss``, model).

Fault runs simulating every block deck again
   The two circuit faults rerun the model bench at three corners on a patched copy, about 10.8
   CPU-minutes each in the CI run of commit ceb9ef4, and each simulated all seven block decks again.
   Every block deck includes the corner's whole netlist, so a patch to the summer load or the weight
   DAC changed the store key of every deck, and a fault run had a store of its own anyway. The key
   now covers only the subcircuits that the deck's instances reach, taking the first definition of
   each name as ngspice does, and a fault run uses the store of the run that holds it. Under
   wdac_bits_swapped the slicer deck is taken from the store at each corner, which saves the 145.6
   CPU-seconds it took in that CI run (53.9, 48.2 and 43.5 s at tt, ss and ff). Under
   summer_load_half every deck still runs, because the slicer deck is driven at the summer's common
   mode from the transfer deck, and the halved load moves it from 0.5179 to 0.5220 V at tt. We checked
   both at tt on commit 9ad1189 with ``signoff sim signoff/pufir.toml model --corner tt``, run once on
   the nominal netlist and then from a clone with each patch applied, its ``--out`` in the nominal
   run's ``faults/NAME/run`` (schematic). The wdac_bits_swapped bench took 156 CPU-seconds with the
   slicer deck taken, the summer_load_half bench 197 with all seven run. The decks themselves are
   unchanged, and the nominal run's and both patched runs' wrdata files equal the CI run's byte for
   byte. The store was later removed because benches may share no results, so each fault run again
   simulates all seven block decks at every corner, as the model bench does (101 CPU-seconds
   for the seven at tt on commit b5d112f).

Weight transfer from an ideal source
   The transfer deck that gives the model its code gains cut tap 1 off the line and drove it from E
   sources around its node's common mode, an ideal amplifier in place of a delay stage. It now drives
   the pads from 50 Ω a side and reaches tap k through the termination and the k stages before it,
   so the tap sees their source impedance, common mode and compression. A DC sweep would let each
   stage's offset loop cancel the drive, so a 0 V source across each loop's sense capacitor holds
   the loop at its zero-input state, as the 10 pF capacitor does at signal rates. The first try left
   the other taps on their nodes at code 0, and the drive then reached them too: code 0 read 0.0048
   of full scale at tt against 0.0010, which is the DAC's own 0.25 mV at code 0, and w2 trained to
   its end stop. Each other tap now takes its node's common mode alone. With ±50 mV aimed at in0,
   tap 1 gets ±46.3, ±49.7 and ±42.0 mV at tt, ss and ff, and the code gains move by at most 0.0035,
   0.0003 and 0.0087 of full scale.

   The lane at each corner before (commit 0ad3fbc) and after (commit 2bdb213), ``signoff sim
   signoff/pufir.toml lane --corner tt`` and then ss and ff, with the model figures from the same
   bench. Each cell gives the figure before and then after.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - model_agreement
        - 0.74 %, 0.68 %
        - 0.89 %, 1.54 %
        - 4.86 %, 0.36 %
      * - summer eye, transistors
        - 24.72, 24.46 mV
        - 21.25, 20.21 mV
        - 20.79, 23.93 mV
      * - model eye
        - 24.54, 24.63 mV
        - 21.06, 19.90 mV
        - 21.80, 23.84 mV
      * - trained_eye_ratio
        - 0.933, 0.937
        - 0.975, 0.921
        - 0.838, 0.917
      * - trained weights w0 to w4
        - 26, 21, −26, −9, 7 and 24, 21, −26, −7, 3
        - 30, 21, −29, −14, 10 and 28, 21, −28, −10, 7
        - 28, 21, −23, −9, 9 and 26, 21, −14, −14, 7

   Every row that held still holds, with no end stop and no error at any corner, and energy within
   0.0005 pJ/bit. The reference eye moves by at most 0.02 mV, so the eyes moved through the training
   alone. At ss a change of 0.0003 in the gains ended the sign-sign search on other codes, with a
   model eye 1.2 mV lower, and at ff 2.0 mV higher, so the trained codes depend on the search's path
   as much as on the circuit. The ss eye that eye_height_ss records is 20.2 mV on this commit.

   The model faults behave as before on patched copies of commit 2bdb213 (``signoff sim
   signoff/pufir.toml model`` at tt, ss and ff). Under wdac_bits_swapped trained_eye_ratio is 0.717,
   0.664 and 0.782, so the fault is caught. Under summer_load_half training ends with no code at an
   end stop (w2 at −28, −18 and −26), so that fault is still missed.

   The model still takes one table, from the cursor tap, for all five taps. The same deck for each
   tap at ss (``pufir.blocks.transfers`` for taps 0 to 4 on the corner's own netlist, outside the
   benches, commit 2bdb213) puts taps 1 to 4 within 0.004 of each other at codes 10 and 21, but tap
   0, which sits at the termination's higher common mode, 0.028 above tap 1 at code 21 (0.839
   against 0.811) and 0.030 at most. A table for each tap would cost four more transfer decks a
   corner, about 40 CPU-seconds each.

Lane deck cost a bit
   The lane deck at tt took 436 CPU-seconds for its 193 simulated bits in the bench run on commit
   63c8fe5 (``signoff sim signoff/pufir.toml lane --corner tt``), about 2.3 a bit against the one a
   bit that a lane usually costs here. Run again alone with ``rusage all`` it took 385, because the
   machine's load moves CPU times by 10 to 15 %, so the table also gives ngspice's own counts. It took
   4738 time points with 18,055 Newton iterations (3.8 a point, none rejected), spent 85 % of its time
   loading the devices and 3 % factoring, and 22 s (6 %) in the operating point. The ladder and
   transmitter alone take 2.9 CPU-seconds over the same 12 ns. The two deserialisers hold 1008 of the
   2171 transistors of the merged netlist, and with a stub of capacitors and resistors in their place
   the kept deck below took 149 against 240 CPU-seconds, so they cost about 38 % and the rest of the
   slice about 60 %. They also cost most of the operating point, 1055 iterations with them and 150
   without.

   A 4 ps step over 12.04 ns is 3010 points, and the other 1728 followed breakpoints. A PULSE or PWL
   source sets one at each corner, and after each the simulator restarts at a tenth of the step and
   doubles it back up. The clock's four corners a cycle cost about 1160 points and the transmitter's
   two an edge about 560. The lane deck now draws the same trapezoids and the same PWL with
   behavioural sources on ``time``, which set no breakpoints, and takes 3018 points. The clock deck
   that measures t_ck keeps its PULSE source, whose 1 ps step makes the breakpoints cheap.

   Each attempt below was run at tt on the lane deck of the bench run above, with its codes and
   instant (ss for the kept deck, on the ss bench run of the same commit).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - CPU-seconds
        - Time points, iterations
        - Eye height
        - Eye width
        - Energy
        - Errors
      * - As it stood: PULSE clock, PWL transmitter, 4 ps maximum step
        - 385 (ss 387 in the bench run)
        - 4738, 18,055
        - 33.088 mV (ss 24.943)
        - 0.8697 UI (ss 0.8998)
        - 0.3012 pJ/bit (ss 0.3270)
        - 0 (ss 0)
      * - reltol 3e-3 in place of 1e-3
        - 413
        - 4737, 17,501
        - 33.075 mV
        - 0.8693 UI
        - 0.3012 pJ/bit
        - 0
      * - 8 ps maximum step
        - 93, failed at 1.61 ns
        - time step too small at iref
        -
        -
        -
        -
      * - behavioural clock
        - 277
        - 3574, 14,513
        - 33.024 mV
        - 0.8681 UI
        - 0.3012 pJ/bit
        - 0
      * - behavioural clock and transmitter, kept
        - 240 (ss 225)
        - 3018, 12,893
        - 33.008 mV (ss 24.797)
        - 0.8669 UI (ss 0.8980)
        - 0.3011 pJ/bit (ss 0.3270)
        - 0 (ss 0)
      * - kept deck with Gear integration
        - 266
        - 3021, 13,716
        - 30.113 mV
        - 0.8357 UI
        - 0.3010 pJ/bit
        - 0
      * - kept deck with 16 tail bits in place of 24
        - 270
        - 2893, 12,344
        - 33.008 mV
        - 0.8669 UI
        - 0.3011 pJ/bit
        - 0

   The kept deck moves the eye by 0.08 mV at tt and 0.15 mV at ss, its width by 0.003 UI at most,
   and the energy by 0.0001 pJ/bit. The model's agreement is 0.13 % at tt and 1.14 % at ss against
   0.11 % and 0.55 %, and every run compared 127 bits. It costs 1.25 CPU-seconds a simulated bit at
   tt and 1.17 at ss. The lane bench on commit b5d112f (``signoff sim signoff/pufir.toml lane`` at
   tt, ss and ff, schematic) gives the same figures at tt and ss, and at ff 34.959 mV, 0.8429 UI,
   0.3474 pJ/bit, no errors and 0.5 % agreement against 35.3 mV, 0.84 UI, 0.35 pJ/bit and 1.5 % in
   the CI run of commit 6180cb4. Its lane deck took 3018, 3018 and 3017 points and 301, 252 and 307
   CPU-seconds at tt, ss and ff, under a heavier load than the runs in the table.

   The attempts that were not kept each failed for a reason of its own. A looser reltol left the
   Newton iterations where they were, so the deck's accuracy is not what sets them. With an 8 ps
   maximum step the run stopped 1.61 ns in with a time step too small at iref. We did not chase it,
   because 4 ps already costs the eye 1.9 % against 1 ps (Lane deck time step). Gear integration took
   more iterations and lowered the eye by 9 %, because at a 4 ps step it damps the summer's fastest
   edges, as trapezoidal integration does not. Sixteen tail bits saved 4 % of the points, but the
   stream then holds 176 received bits against the 173 that a latency of 14 bits needs. The latency
   moved to 12 in one run, so it depends on how the deserialiser starts, and the word of margin stays.
   The ladder is about 1 % of the deck, so its 200 sections stay. The 127 compared bits are the
   specification's and stay, as do the 32 settling bits ahead of them. The quiet line before the
   first bit (TX_START, 0.2 ns) is 1.7 % of the run and the operating point 6 %, and neither was
   cut. The deck already reads the netlist with its parallel units merged.

Block deck cost
   The model bench builds the model from seven block decks at each corner, and the lane bench and the
   two planted circuit faults build it again, so CI runs each deck twelve times. On commit 1327452 the
   seven took 130, 95 and 167 CPU-seconds at tt, ss and ff (``signoff sim signoff/pufir.toml model``,
   schematic). Copies of the tt decks run alone with ``rusage all`` spent 86 to 94 % of their time
   loading the devices, so the cost follows the Newton iterations. A pulse deck took 10 s for 408
   time points and 1049 iterations, 121 of them in the operating point. It ran 0.2 ns past the last
   point that the model reads and held the line quiet for 0.15 ns before the pulse. The slicer deck
   took 22 s for 3131 points at its 1 ps step and 9482 iterations, and its PULSE clock set 256 of the
   points at breakpoints. The transfer deck took 23 s for 69 DC points and 4095 iterations, 3624 of
   them in the 64 points of the main sweep. After a change of weight code the sweep often cannot go
   on from the last solution and falls back to gmin stepping, 18 times at tt, 8 at ss and 33 at ff,
   which is why the deck costs 77 CPU-seconds at ff.

   The pulse decks now stop one step after the last point that the model reads and send the pulse
   50 ps after the start, which leaves 334 points. The responses move by at most 0.0008 % of a tap's
   peak at tt and ss. The slicer deck draws its clock with a behavioural source on ``time``, as the
   lane deck does, and takes 2889 points with the same trip points to 0.2 µV. The transfer deck
   runs one sweep of the drive for each weight code, each from a fresh operating point, with the
   same gains and summer figures to the digits printed. That takes 4395, 4747 and 4956 iterations at
   tt, ss and ff against 4095, 2416 and 10,519, because a fresh operating point costs about 150
   iterations and a fallback at ff about 300, while at ss the old sweep seldom fell back. Summed
   over the three corners it saves 17 % of the deck's iterations.

   The trained codes are the tightest check. They follow the slicer's offsets to a few microvolts,
   so every slicer cut that moved the decisions in time was dropped, although the steps held within
   1 %. Each attempt below was run at tt on the header and netlist of the commit 1327452 run, unless
   it names another corner. For the slicer attempts the training was repeated in Python on the stored
   responses and gains with the attempt's slicer figures, so only the slicer deck was simulated again.
   CPU-seconds vary by 10 to 30 % with the machine's load, so the table gives ngspice's counts too.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Points, iterations
        - CPU-seconds
        - Result
      * - pulse decks stopped at the last point read
        - 359, not counted
        - 9.3 to 11.2 a deck
        - responses unchanged, kept
      * - pulse decks also started 50 ps in, not 150 ps
        - 334, not counted
        - 8.6 to 13.0 a deck
        - within 0.0008 % of peak, kept
      * - pulse decks at an 8 ps maximum step
        - 190, 569
        - 7.0 to 8.9 a deck
        - responses off by up to 3.4 % of peak
      * - node sets on the bias and loops in a pulse deck
        - 408, 1052 (123 in the operating point)
        - 7.2
        - no gain
      * - slicer deck with one slicer at code 0, serving data and error
        - 3131, 745 equations against 1012
        - 21.4
        - offsets 36 µV lower, training on other codes (model eye 33.83 against 34.34 mV)
      * - slicer deck at a 2 ps step
        - 1704, 5766
        - 20.8
        - codes held at tt, but at ff offsets 3 µV higher gave w2 −30 and w3 −20 for −29 and −16
          (model eye 34.82 against 33.92 mV)
      * - slicer deck at 4 ps with the behavioural clock
        - 733, 2995
        - 5.0
        - offsets 12 µV higher, training on other codes (model eye 33.88 mV)
      * - slicer deck with the behavioural clock at 1 ps
        - 2889 (ff), 9285
        - 29.9 (ff)
        - offsets within 0.2 µV at ff, same codes, kept
      * - transfer deck with the code swept inside the drive
        - 69, not counted
        - 60.3
        - 26 fallbacks to gmin stepping
      * - transfer deck with the code pins moving linearly through half and quarter codes
        - 126 and 250, 9296 and 11,470
        - 61.1 and 80.6
        - 33 and 58 fallbacks
      * - transfer deck with itl2 at 30 or 500 in place of 200
        - 69, 3847 and 4689
        - 20.2 and 37.2
        - no gain
      * - transfer deck with rshunt=1e12, or gmin=1e-11
        - 69, 4254 and 3755
        - 32.8 and 25.1
        - gmin=1e-11 still fell back 33 times at ff (10,507 iterations), not kept
      * - transfer deck on the default sparse solver
        - 15 of 69 points
        - 94, stopped
        - far slower than KLU
      * - transfer deck with a sweep of the drive for each code from a fresh operating point
        - 69, 4395 (ss 4747, ff 4956)
        - 29.5 (ss 40.4, ff 38.9)
        - same gains at every corner, kept

   The attempts that were dropped failed for reasons of their own. At 8 ps the model's 0.5 ps grid
   is read across points up to 8 ps apart, and we did not separate that from the simulator's own
   error. Taking away one slicer lightens the clock chain, so its edges came 2.25 ps earlier and the
   ramps were read at other levels. The transfer deck's fallbacks follow the weight code and not the
   drive, because sweeping the code alone fell back more often, and no option we tried let Newton
   step from one code to the next, so each code now starts afresh. A table from fewer codes was not
   tried, because the weight DAC is binary and the planted fault that swaps its bits must still show.

   The model bench on commit 2d752e5 (``signoff sim signoff/pufir.toml model`` at tt, ss and ff,
   schematic) trains to the same codes as on commit 1327452 at every corner. The reference eye, t_m,
   the code gains, the summer's figures and the slicer's steps are unchanged to the digits printed,
   the slicer offsets move by at most 0.2 µV, and the pulse responses by at most 0.0015 % of a
   tap's peak (tap 4 at ff). Each cell gives the figure on commit 1327452 and then on commit 2d752e5.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - pulse decks, CPU-seconds each
        - 12.8 to 16.3, 11.4 to 13.8
        - 11.0 to 13.1, 9.1 to 14.0
        - 10.1 to 13.8, 9.6 to 13.1
      * - pulse deck time points
        - 408, 334
        - 408, 334
        - 359, 334
      * - transfer deck, CPU-seconds
        - 31.9, 32.8
        - 13.7, 33.9
        - 76.9, 36.2
      * - slicer deck, CPU-seconds and time points
        - 26.0 and 3131, 25.3 and 2889
        - 21.7 and 3131, 31.9 and 2889
        - 31.1 and 3131, 34.4 and 2889
      * - seven decks, CPU-seconds
        - 130.1, 119.7
        - 94.8, 122.6
        - 166.6, 126.6
      * - model bench, CPU-seconds (user and system)
        - 144.6, 136.1
        - 110.6, 142.0
        - 185.9, 146.3
      * - model eye, noise-free
        - 34.344 mV, same
        - 26.626 mV, same
        - 33.917 mV, same
      * - reference eye and t_m
        - 35.578 mV and 399.66 ps, same
        - 28.784 mV and 401.20 ps, same
        - 35.594 mV and 397.20 ps, same
      * - trained_eye_ratio, end stops
        - 0.9653 and 0, same
        - 0.925 and 0, same
        - 0.9529 and 0, same
      * - w0 to w4
        - 28, 21, −26, −18, 7, same
        - 30, 21, −30, −14, 4, same
        - 30, 21, −29, −16, 10, same
      * - margin at 1e-12
        - 10.681 mV, same
        - 6.85, 6.849 mV
        - 10.517 mV, same

   The second run was under a heavier load (the slicer deck took more CPU-seconds on fewer points),
   so the counts are the better measure. The kept cuts save 18 % of the pulse decks' time points (7 %
   at ff), 8 % of the slicer deck's and 17 % of the transfer deck's iterations over the three
   corners. From the counts that is about 11 CPU-seconds at tt, a loss of about 2 at ss and a saving
   of about 47 at ff, some 55 of the 390 for the three corners, which is far short of half. Every other model figure printed
   (eye width, long-run errors, trims and threshold code) is the same. The transfer deck at ff and
   the slicer deck are the largest left, and a further saving would have to come from a cheaper step
   from one weight code to the next.

Lane at ff after the junction rule
   With the junctions drawn by the rule the lane at ff found no operating point from either set of
   starting values (trouble at iref), and with a starting value of 0.36 V on iref it stopped at
   3.9 ns on too small a step at its 4 ps largest step, also with a 100 fF capacitor on iref, the
   gear method or a smaller gmin (scratch runs of the lane deck at ff, commit 4ef6ea9). The second
   try now starts iref at 0.36 V at ff, and the lane deck runs ff at a 2 ps largest step, which
   reaches the end. The clock and deserialiser benches lost their first transient point at ff in the
   same way and run with 1 Gohm on every node, and the lane's clock deck with 1 Tohm.

Lane operating point at summer trim 0
   After the new LMS engine the training at ff ended with the summer trim at 0, and the lane's
   operating point at ff failed both from scratch and from the loops' starting values (time step too
   small at iref, every node NaN). With every trim bit low, both switches of each bit are off, so
   the six trim sources' drains (td in ffe_load) are held by leakage alone. The lane deck of the
   failing run, run again by hand with one change at a time, found its operating point with the ss
   run's codes, and with the ff codes and only the summer trim set to the ss run's +2. With the ss
   run's slicer trims or delay trim alone it still failed. The lane deck now gives every low trim
   bit's drain a starting value at vdd, where it settles, in both tries. The deck with that line found
   its operating point both without and with the loops' starting values. The bench on commit ca579f6
   (``signoff sim signoff/pufir.toml lane`` at ff and tt, schematic) compared 127 bits without an
   error at both corners, with the summer trim at 0 at both. At ff the eye was 34.623 mV and
   0.8497 UI, 0.3488 pJ/bit and 0.26 % from the model, and at tt 33.197 mV, 0.8556 UI,
   0.3028 pJ/bit and 0.40 %. Both found the operating point on the first try.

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

Trim capacitors' body on the trim bit
   The delay trim's MOS capacitors had source, drain and body all on the inverted trim bit. The
   kit's FinFETs are bulk devices (bulkmod 1), so the body is the substrate and cannot follow a
   signal. The body now sits at vss, with source and drain still on the inverted bit. The capacitance
   that the trim switches is the gate's to its channel, which source and drain set, and the junctions
   now hang between the bit and vss, reverse biased when the bit is high, where the trim driver
   carries them. The table made again (``make trim-table``, 34 CPU-minutes) moves
   every code by at most 0.013 ps and 0.002 dB at tt, ss and ff, with the same steps (1.31, 1.09 and
   1.51 ps) and the same chosen codes (5, 3 and 6). At those codes the delay bench gives 31.55,
   30.83 and 31.41 ps, and the line bench stage losses of 1.84, 1.99 and 1.67 dB and stage gains of
   0.978 to 0.984, 0.953 to 0.980 and 0.988 to 0.998 at 0 and 100 °C, each as before to the
   printed digit (``signoff sim signoff/pufir.toml delay --corner tt``, then ss and ff, and the same
   for ``line``, on commit d330907). The rl, tap_transfer and line_mismatch benches, whose decks hold
   delay stages, give their former figures at every corner on commit d3f9d5b.

Stage loss at the line bench's trim code
   The six cells are first-order, so a stage loses about 0.00183 dB/ps² times the square of its
   delay at 8 GHz (1.40 dB at 27.6 ps and 1.99 dB at 33.0 ps in the ss trim table), or 1.79 dB at
   T/2. Any code that puts a stage past 33 ps misses 2 dB. The line bench holds code 5 at every
   corner, which at ss is 33.0 ps as specified, 33.6 ps at 0 °C and 35.3 ps with every wire load
   doubled, so its stage loss is 1.99, 2.07 and 2.26 dB there (commits 761235a and 6b49bba alike). At
   the slice's own ss code (3) the delay bench gives 31.2 ps and 1.79 dB at 0 °C, and 33.2 ps and
   1.99 dB with the loads doubled. The longer stage also moves the taps off T/2, and w2 trains to its
   end stop at ss with the loads doubled. Three attempts, none kept:

   - The ss code chosen again on the netlist with the loads doubled, as a layout would be trimmed on
     its extracted netlist (a copy of commit 761235a with the table's ss code at 1). The delay bench
     gives 30.98 ps and 1.74 dB, and the model at ss with the loads doubled trains with no end stop
     (w2 at −30, eye 20.2 mV, trained_eye_ratio 0.948), where the table's code 3 gives w2 at −31,
     16.9 mV and 0.829 (commit 6b49bba). The table stays made on the netlist as specified, so this
     is the layout's trim and not a change to the product.
   - Trim bank cut to 2/4/8/16 fins a side (a copy of commit 6b49bba). The bank's depletion capacitance falls with it, so code 0
     at ss drops from 27.6 to 23.9 ps, the steps to 0.73 to 1.01 ps, and the table chooses codes 11,
     10 and 12 at tt, ss and ff. The line bench's code 5 at ss is then 27.5 ps, with 1.39 dB as
     specified, 1.43 dB at 0 °C and 1.62 dB with the loads doubled. It meets the row only because
     code 5 no longer sits near T/2, while at the chosen codes the loss is still 1.77 to 1.82 dB, so
     it is no fix and was reverted.
   - The 9-fin pairs with the smaller trim bank and a new table (the third attempt in Gain loop at its
     ceiling with R and C 15 % low) put code 5 at ss at 32.6 ps. The line bench gives 1.96 dB as
     specified, 2.002 dB at 0 °C and 2.23 dB with the loads doubled. Reverted with it.

   Kept open. Less loss at T/2 needs more cells than the six that the delay stage allows, or cells
   with complex poles (at the same delay a sixth-order Bessel response loses about 0.55 times as much
   as six equal real poles), which is a change to the cell and its review.

Stage delays with unequal taps
   With the taps' quads at 85, 14, 68, 4 and 4 fins, the four stages no longer carry the same load,
   and one trim code serves them all. On the whole line (the deck that ``make stage-delays`` runs,
   here without dummies, on commit ba8b77d at the old codes 3 and 6) the stages took 26.79, 29.84,
   27.63 and 27.39 ps at ss and 27.81, 31.05, 28.76 and 28.60 ps at ff, a spread of 3.06 and
   3.23 ps. An AC deck of each tap alone at 8 GHz and the line's common mode (outside the
   repository, same commit) puts tap 2's input at 5.12 fF a side at tt against 1.18 fF for tap 1
   and 0.44 fF for taps 3 and 4.

   The lighter taps now sit beside dummy gate fins (``tap_dummy``, slvt devices with the gate on the
   line node and source and drain on vss), 60 fins a side beside tap 1 and 72 beside taps 3 and 4.
   Their channel is inverted, so a dummy fin carries 0.054, 0.066 and 0.083 fF at ss, tt and ff,
   1.7 to 1.9 times a quad device's fin. We sized them at tt, which leaves them 0.2 fF short at ss
   and 0.3 to 0.4 fF over at ff. At the new table's codes the spread is 1.33, 1.34 and 1.42 ps at
   ss, tt and ff (``make stage-delays CORNER=ss``, then tt and ff, on commit 16b8ce0). Stage 1 is
   still the quickest by about 1.2 ps, we think because the termination drives it with sharper edges
   than a stage does (not checked). The table made again (``make trim-table``, 14.4 CPU-minutes for
   the three corners, on commit 54770c2) moves the ss code from 3 to 4, with tt at 5 and ff at 6 as
   before, and the delay bench gives 30.89, 30.96 and 31.06 ps at tt, ss and ff on commit 16b8ce0.

   The first fault run with the dummies stopped on an unknown subcircuit, because signoff builds a
   bench's netlist from the cells it lists and the subcircuits they call, and no cell calls
   ``tap_dummy``. It is now a library cell of its own, drawn in the tap's file, and the benches whose
   line nodes are driven by delay stages list it (lane, model, delay, line, line_mismatch, rl and
   slicer). The tap, tap_transfer and summer benches drive in1 to in4 from their own sources and
   carry no dummies.

Benches at the quarter's swing
   The tap transfer bench read its compression at 1.1 times ±50 mV, the summer bench stepped taps 1
   to 4 by ±50 mV, and the line mismatch bench sized its pad step for a quarter, so with any other
   termination ratio they tested the wrong swing, and the mismatch bench stopped on its own check of
   in0's step. The line bench read its compression from the pads. Now the transfer bench takes the
   ratio from a test current across its floating pads and reads 1.1 times and half of the ratio's
   share of ±200 mV, the summer bench's taps all follow in0 while the pads step, the mismatch bench
   reads the ratio from rx_term's resistors, and the line bench steps the pads by 1.1 times ±200 mV
   at every corner and reads the compression from in0 to in4. At the quarter the transfer, stage
   and mismatch figures are as before. The summer's lowest common mode moves from 0.477 to 0.476 V
   at ss, because every tap now carries in0's ±53.5 mV there.

Termination ratio against the line's range
   The termination gives in0 a quarter of the pad swing (37.5 + 12.5 Ω a side). To raise the
   gain from pad to summer we swept the ratio upward with 50 Ω a side kept, with only rx_term
   changed, on copies of commit dcf9cf8 for the model eye and the pad gain at 0.30 to 0.50
   (neither depends on the benches changed since) and of commit 9241a20 for the rest, and at the
   quarter on commit 9241a20 itself. Every figure is from
   the schematic, by ``signoff sim signoff/pufir.toml BENCH --corner CORNER`` with the summer,
   model, line and tap_transfer benches. The line's compression is its large-signal gain from in0 to
   in4 at 1.1 times the ratio of the pads' ±200 mV against its small-signal gain (review finding
   V5), and the transfer figure is the tap_linearity row's worst of ss and ff.

   .. list-table::
      :header-rows: 1

      * - Ratio (top + bottom)
        - Pad to summer, ss
        - Model eye, ss
        - w2 at ss, end stops
        - Line compression, ss and 100 °C
        - Line compression, ff and 0 °C
        - Tap transfer
      * - 0.25 (37.5 + 12.5 Ω)
        - 0.140
        - 21.1 mV
        - −29, none
        - 0.78 dB
        - 2.90 dB
        - 0.50 dB
      * - 0.30 (35 + 15 Ω)
        - 0.167
        - 24.9 mV
        - −30, none
        - 1.08 dB
        - 3.76 dB
        - 0.67 dB
      * - 0.33 (33.5 + 16.5 Ω)
        - 0.184
        - 27.3 mV
        - −30, none
        - 1.28 dB
        - 4.28 dB
        - 0.78 dB
      * - 0.40 (30 + 20 Ω)
        - 0.223
        - 33.2 mV
        - −31, w2
        - 1.78 dB
        - 5.44 dB
        - 0.98 dB
      * - 0.50 (25 + 25 Ω)
        - 0.279
        - 39.9 mV
        - −31, w2
        - 2.56 dB
        - 6.96 dB
        - 1.17 dB

   The eye grows nearly in proportion to the ratio, and trained_eye_ratio stays at 0.94 to 0.98.
   The delay line is what stops the sweep. Its compression exceeds 1 dB at ss and 100 °C from 0.30
   on, and at ff and 0 °C
   the quarter itself is 2.90 dB short of linear (2.04 dB at tt and 25 °C, 1.96 dB at ss and 0 °C).
   The same ff deck reads 0.05 dB with a tenth of the step and 0.91 dB with half of it, so this is
   the cells' own compression and not the bench, and the line holds 1 dB there only up to about
   ±29 mV at in0. The quads stay within 1 dB up to 0.40, and the return loss at ss, worst of the
   termination's spread, is 12.93 to 12.96 dB at every ratio. vtt and the line's common mode do
   not move (0.572 and 0.521 V at ss at both 0.25 and 0.33), because the pads are AC coupled and
   no DC flows in the divider. The divider's resistance seen by stage 1 grows only from about 11 to
   14 Ω, and the tap delay at ss moves from 30.84 to 30.80 ps at 0.33 (delay bench). From 0.40 up
   w2 trains to its end stop at ss.

   At 0.33 we also ran the lane at ss and ff (``signoff sim signoff/pufir.toml lane --corner
   ss``, then ff) to see whether the line's compression reaches the eye through PRBS7. The
   transistor eye is 27.8 mV at ss and 31.5 mV at ff with no PRBS7 errors, against 21.2 and 20.8
   mV at the quarter in the CI run of commit ceb9ef4, and the model agrees within 1.81 % and 1.96 %.
   At tt, ss and ff every row of the summer, tap_transfer, line, rl, delay and model benches that
   holds today also holds at 0.33 (summer's lowest common mode 0.506, 0.472 and 0.537 V, tap delay
   31.48, 30.80 and 31.33 ps, trained_eye_ratio 0.965, 0.962 and 0.943 with no end stop). So the
   compression that the step shows does not show in the lane's eye at 0.33, though the step test
   itself is missed. Whether the step or the lane's eye should decide is for the review of V5.

   The slice took 0.33 for an hour, on the grounds that the plan's 1 dB bound is on each cell and
   the quads. With the taps sized by weight and the weight transfer driven through the line (commit
   8f106dd), the model bench (``signoff sim signoff/pufir.toml model --corner C``, schematic) then
   trained the second tap to its end stop at ss and tt, and a copy of that commit was run with each
   way out:

   .. list-table::
      :header-rows: 1

      * - Trial on 8f106dd
        - Model eye at ss
        - w0 to w4 at ss
        - End stops at ss, tt, ff
      * - 0.33
        - 35.6 mV
        - 30, 21, −31, −18, 9
        - 1, 1, 0
      * - 0.33, tap 2 at 1.1 of the cursor's tail
        - 34.8 mV
        - 30, 21, −31, −11, 6
        - 1, 0, not run
      * - 0.33, cursor at code 19
        - 34.0 mV
        - 30, 19, −31, −10, 3
        - 1, 0, 0
      * - 0.30
        - 33.5 mV
        - 30, 21, −31, −23, 10
        - 1, 0, not run
      * - quarter
        - 25.1 mV
        - 30, 21, −28, −7, −2
        - 0, 0, 0

   At 0.33 the reference eye at ss is 37.5 mV with the cursor at 19 and 37.7 mV at 21, so the second
   tap's range, not the cursor, sets it: the compressed line brings less to the later taps than to
   in1, and the weights that cancel the tail then lie past the second tap's end stop. The quarter
   stays, and the 1 dB test from in0 to in4 is the bound it was meant to be.

   Not kept, because from 0.30 up the line misses the 1 dB test at ss and 100 °C, so the ratio
   stays a quarter. Passing the test at 0.33 needs delay cells that stay linear to about ±73 mV at
   ff and 0 °C, which is a change to the cell. The quarter itself misses the test at ff and 0 °C.

Line and summer past 1 dB at the specification's swing
   The input swing range was to be the lane at tt from half to twice the transmitter's swing,
   after a DC sweep of the line and tap 0 had shown the front end linear at the swing itself. The
   sweep (``make swing-range`` on commit ef6ca17, schematic) finds the line from in0 to in4 1.74 dB
   short of linear at the specification's ±50 mV on in0 at tt and 2.20 dB at ff, and the summer
   driven by tap 0 alone 1.75 and 2.12 dB. Tap 0's quad holds 1 dB up to 2.1 times the swing. The
   cure is a change to the delay cells, the summer or the ratio. The lane points are run on this
   netlist all the same, because the range the lane carries is what the datasheet must give.

Scatter of DC points at the slope
   The first slope at zero came from the points 1 mV either side, and the line's gain at tt moved
   from 0.942 to 0.933 between sweeps of 2 and 1 mV steps. The simulator's tolerance leaves about
   0.02 mV of scatter on each DC point, 2 % of the slope between neighbouring 1 mV steps. A reltol of
   1e-6 with a vntol of 1e-10 and an abstol of 1e-15 lost the sweep's first operating point (at ``xbias.pm``) after
   121 CPU-seconds. The slope is now that of a cubic fitted over ten steps either side of zero, which
   gives 0.938 at tt and 2.04 dB of line compression at 1.1 times the swing, the line bench's own
   figure.

Taps and summer
---------------

Summer gain against its pole
   The summer carries about 40 fF a side (ten quad drains, four slicers, the bleeders), so full-scale
   tap gain was 0.81 at tt and 0.58 at ss with a 12 GHz pole, against the plan's 3.6. Gain times pole
   is about 8 GHz at ss for any sizing, and 82 % of the capacitance is drain junction. The load is
   sized for a 15 GHz pole at ss, and the eye rows at ss stay open.

Tap benches at the wrong common mode
   The tap, summer and transfer benches fed every tap at vdd − 0.08 V, but the line sits at 0.521 V
   at ss and 100 °C and at 0.663 V at ff. At the real level the lvt quads left the tail 0.087 V and
   the summer pole fell to 10.5 GHz. The summer and transfer benches then took the level from a
   real stage behind the termination, and the quads are slvt, but the tap bench kept vdd − 0.08 V
   (0.585 V at ss) until commit 13bbd9d. It now carries the termination and one delay stage at trim
   code 5 as the other two benches do, with tap 0 on the termination. The first operating point reads
   the stage's output common mode, and a source holds taps 1 to 4 there, so the AC runs see no signal
   coming back through the line. The level is 0.612, 0.522 and 0.662 V at tt, ss and ff, against
   0.620, 0.585 and 0.655 V before.

   .. list-table::
      :header-rows: 1

      * - Corner
        - tap_cin_change
        - tap_cout_change
        - CPU-seconds
      * - tt
        - 0.0121 → 0.00094 %
        - 0.0056 → 0 %
        - 91 → 127
      * - ss
        - 0.00097 → 0.0010 %
        - 0 → 0.00020 %
        - 40 → 141
      * - ff
        - 0.0021 → 0.0020 %
        - 0.00020 → 0 %
        - 103 → 225

   Both figures sit at the solver's resolution. On two codes at tt the same deck gave 0.00045 or
   0.0018 % for the input, depending only on how the operating point was found. The figures come
   from ``signoff sim signoff/pufir.toml tap --corner tt`` (then ss and ff) on the schematic, before
   on commit 63c8fe5 and after on commit 13bbd9d. The planted fault quad_fins still fails
   tap_cin_change, with 4.50 % at tt (4.15 % at the old level), on a patched copy of commit 4e07ca4,
   and its patch applies as it was.

Cascoded summer
   A common-gate cascode between the quads and the load was tried five ways at ss: in each tap with
   its gate at vdd (every device in triode, gain 0.05), with bleeders set by the summer's common mode
   (0.62 at 11.1 GHz, 45 % of the tap current reaching the load), regulated (0.66 at 8.6 GHz),
   carrying 40 % of the current (0.40 at 15.9 GHz), and sweeps of tail, quads, bleeders and load
   (gain times pole 6.4 to 8.4 GHz). Only about 0.2 V may drop across the load at ss and every tap's
   DC current passes the cascode or the bleeders, so gain times the summing node's pole stays near
   16 GHz. The summer stays uncascoded.

Tap current against gain
   Raising the tail current lowers the tap gain, because the bleeders' output conductance grows
   faster than the quads' gm. The cursor's tail is 90 fins, and the other taps are sized by their
   weights (Tap tails by weight).

Tap tails by weight
   Every tap had the cursor's 90-fin tail, while the trained codes at ss were 30, 21, −29, −14 and
   10 (tt 26, 21, −26, −9, 7 and ff 28, 21, −23, −9, 9), so the summer carried the DC current of
   five full taps for two small ones. Less current in the summer lowers the bleeders' conductance and
   drain capacitance, and the tap gain rises. The taps are now sized by the weight each one carries,
   with the lower pair and the quad in proportion to the tail, so every tap steers alike at a code and
   the cursor's transfer serves all five in the model. Note that the weight DAC compresses toward full
   scale (code 21 gives 0.81 of it, code 25 0.91 and code 30 0.99 at ss), so a code near the top
   means more weight than its share of 31.

   .. list-table::
      :header-rows: 1

      * - Tap
        - Tail, pair, quad fins
        - Of the unit
        - Trained codes tt, ss, ff
      * - 0
        - 117, 31, 52
        - 1.3
        - 24, 30, 30
      * - 1 (cursor, code 21)
        - 90, 24, 40
        - 1
        - 21, 21, 21
      * - 2
        - 90, 24, 40
        - 1
        - −30, −29, −26
      * - 3
        - 54, 14, 24
        - 0.6
        - −15, −14, −22
      * - 4
        - 40, 11, 18
        - 0.44
        - 7, 1, 13

   The summer now carries 0.87 of the first cut's tap current. Its tap gain at full scale rose from
   0.551 to 0.624 at ss (0.662 to 0.782 at tt, 0.675 to 0.811 at ff), the pole fell from 15.0 to 14.6
   GHz at ss, and the lowest common mode rose from 0.477 to 0.483 V. Pad to summer through tap 0 went
   from 0.140 to 0.206 at ss, of which 1.3 is tap 0's own size, so the eye budget is better read per
   unit of the cursor's gain: the reference eye at ss is 28.8 mV on 0.156 from pad to summer through
   the cursor, 185 mV a unit (157 before). The model eye at ss rose from 21.1 to 26.4 mV, at tt from
   24.5 to 33.4 mV and at ff from 21.8 to 34.4 mV, with the trained eye at 0.94, 0.92 and 0.97 of the
   reference (0.93, 0.97 and 0.84 before). On the transistors the eye at ss rose from 21.2 to 26.1 mV,
   at tt from 24.7 to 33.2 mV and at ff from 20.8 to 35.1 mV, with no PRBS7 error and the model within
   1.9 %. Every other row of the summer, tap, tap_transfer, line, delay, rl and line_mismatch benches
   holds at tt, ss and ff. The delay, line, rl and line_mismatch figures moved by less than their last
   printed digit, because the delay stages that set the worst figures still drive unit taps. The slicer
   bench on the same netlists gives 1.22, 1.03 and 1.59 mV after trim at tt, ss and ff on 32 seeds, at
   the summer's new 0.521, 0.491 and 0.548 V (1.22, 1.22 and 1.59 mV before). The figures come from
   ``signoff sim signoff/pufir.toml summer`` (and the other benches, and ``lane``, which prints the
   model's figures too) at each corner on commit 39f1e58, against the model bench at each corner and
   the summer bench at ss on commit dcf9cf8 and the CI run of commit ceb9ef4 for the rest, all on the
   schematic.

   The fault summer_load_half is now caught. With the load resistors at 500 ohm, w2 trains to its
   end stop at tt and ss (−31, where the clean slice gives −30 and −29) and to −23 at ff (model
   bench on a patched copy of commit 39f1e58). wdac_bits_swapped still gives 0.780 and 0.712 of the
   reference eye at tt and ss, and quad_fins moves the cursor tap's input capacitance by 4.15, 1.73
   and 6.66 % at tt, ss and ff (tap bench on patched copies of the same commit).

   Taps 0 and 2 train at 24 to 30 of 31 at every size that trained, as they did with equal taps,
   against the 0.83 of full scale (code 25) that we aimed at. The eye-opening search moves them up
   while the eye still grows, and the linear program of the reference eye puts both at full scale for
   every sizing up to 1.5 and 1.3 of the unit, so a tap 0 large enough to stop near code 25 would be
   larger than 1.5, where the training failed (attempt B below). Taps 3 and 4 stay within 0.83 at every
   corner. No code reached an end stop.

   Attempts at ss, in units of the cursor's tail for taps 0 to 4, model bench (``signoff sim
   signoff/pufir.toml model --corner ss``) and summer bench on commit dcf9cf8 with the fins changed
   in the netlists (I and J on copies of commit 20fd404), schematic:

   .. list-table::
      :header-rows: 1

      * - Sizes
        - Tap gain, pole
        - Model eye, reference
        - Codes
        - Outcome
      * - 1, 1, 1, 1, 1 (first cut)
        - 0.551, 15.0 GHz
        - 21.1, 21.6 mV
        - 30, 21, −29, −14, 10
        -
      * - A: 1.2, 1, 1.16, 0.7, 0.5
        - 0.597, 14.8 GHz
        - 24.0, 26.8 mV
        - 30, 21, −23, −17, 19
        - taps 3 and 4 larger than they need, not kept
      * - B: 1.5, 1, 1.3, 0.6, 0.5
        - 0.550, 15.2 GHz
        - −27.6, 29.3 mV
        - −10, 21, 28, −23, −17
        - training settled on inverted taps 0 and 2 (LMS left w2 near zero, then the search went the
          wrong way), not kept
      * - C: 1.3, 1, 1.2, 0.6, 0.44
        - 0.597, 14.8 GHz
        - 26.8, 28.3 mV
        - 30, 21, −30, −13, 12
        - tt and ff trained well (33.4 and 33.8 mV), but the second delay stage, which drives tap 2,
          lost 2.01 dB at 8 GHz at ss against 2 dB (line bench), not kept
      * - D: 1.16, 1, 1.13, 0.6, 0.44
        - not run
        - 25.4, 27.3 mV
        - 30, 21, −31, −7, 4
        - w2 at its end stop, not kept
      * - C with tap 2's quad at 40 fins
        - not run
        - 26.2, 28.2 mV
        - 28, 21, −30, −16, 10
        - meets the stage loss, but tap 2's quad then runs at 1.2 times the cursor's current
          density, so the cursor's transfer, which the model applies to every tap, no longer holds
          for it, not kept
      * - 1.3, 1, 1, 0.6, 0.44
        - 0.624, 14.6 GHz
        - 26.4, 28.8 mV
        - 30, 21, −29, −14, 1
        - kept (commit 39f1e58)
      * - I: 1.5, 1, 1, 0.6, 0.44
        - not run
        - 28.2, 29.3 mV
        - 30, 21, −30, −24, 10
        - trains at tt and ff too (35.3 and 34.3 mV, no end stop), but w3 reaches −27 at tt, so tap
          3 would need about 0.7; not yet run through the other benches and the lane
      * - J: 1.3, 1, 1, 0.5, 0.36
        - not run
        - 27.9, 29.3 mV
        - 30, 21, −28, −22, 8
        - tap 3 near code 25 at ss, where the kept sizing gives −14 at ss and −22 at ff, not checked
          further

   The bleeders stay at 12 fins. At 10 fins, about their old current density at the lower current,
   they sit nearer triode and the tap gain fell to 0.583 at 15.5 GHz at ss (sizes C). At 14 fins it
   rose to 0.612 at 14.0 GHz, which only trades pole for gain, and the training on that slice
   settled on inverted taps as in B (model eye −34.3 mV).

Slicer stand-in on the summer bench
   The summer bench loaded the summer with 6 fF a side for the four slicers, more than the slicers
   present. It now carries four real slicers with the clock high, their heavier state.

Tap bench run time
   Gmin stepping at every operating point cost 126 to 164 CPU-seconds a corner. Source stepping,
   nodesets on the bias and freed plots bring it to 47 to 117.

   With the delay stage in the deck, source stepping took about 9 s an operating point at tt, and
   some fell back to a transient operating point. The bench now runs under KLU with a 1 Tohm shunt
   as the summer bench does, with nodesets on the stage's loops, so dynamic gmin stepping finds each
   point in about 0.5 s at tt and 0.9 s at ff. That is 127, 141 and 225 CPU-seconds at tt, ss and ff
   for its 257 operating points. Powering the stage down after the first point was slower, because
   gmin stepping then has to settle the stage's floating nodes.

   CI was still over its CPU budget, and the planted fault quad_fins runs this bench again at every
   corner. The stage now leaves the deck after the first operating point, which reads its output
   level. ``alterparam`` puts the level into line_cm, the parameter of the tap's common-mode source,
   and a ``reset`` rebuilds the circuit without the stage (an ``.if`` on line_stage), so the 256 AC
   points solve the taps, DACs and load alone. Every operating point also went to gmin stepping only
   after a Newton attempt that never converged, and ``noopiter`` now skips that attempt. Each point
   still takes about 245 Newton iterations, and ngspice's AC solves its own operating point, so the
   bench pays four points for every magnitude and sign where one would do.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Cin change, Cout change, before
        - After
        - CPU before
        - CPU after
      * - tt
        - 0.00094015 %, 0 %
        - the same
        - 108.6 s
        - 112.9 s
      * - ss
        - 0.0010243 %, 0.00019618 %
        - 0.0010243 %, 0.00019628 %
        - 176.8 s
        - 70.4 s
      * - ff
        - 0.0020265 %, 0 %
        - 0.0021201 %, 0.0013441 %
        - 278.5 s
        - 82.1 s

   The figures come from ``signoff sim signoff/pufir.toml tap --corner tt`` (then ss and ff) on
   commit 15576fa before and on commits 22c4f1c (tt, ss) and 3edd848 (ff, a comment apart) after,
   on the schematic. Every figure the bench prints is the same as before to its printed digit,
   except the three changes in the table and the full-scale Cout at ff (5.2080 against 5.2081 fF),
   all below 1e-4 of the capacitance. At tt the time did not fall (the spread between runs on the
   shared machine is 10 to 20 %), because each operating point there took about 0.5 s with the
   stage and still takes about 0.4 s without it. The planted fault quad_fins still fails
   tap_cin_change at tt, at 4.50 % (a scratch clone of commit 3edd848 with the patch applied, 98.1
   CPU-seconds).

   These were tried on a copy of the new deck that measures code 0 alone (nine operating points,
   4.0 CPU-seconds at tt) and not kept. A gmin factor of 100 or 1000 took 3.9 and 4.6 s. The default
   solver took 4.1 s, and 5.6 s with the Newton attempt. With gmin stepping off (gminsteps=0) source
   stepping took 80 s and read 1.94 fF for Cin at code 0 against 2.20 fF.

Steps counted whatever they gave
   The tap and transfer benches added every magnitude and code to their count of measured steps
   whatever the step gave, so the guard that fails a short count could never fire. A failed AC run or
   ``meas`` would have left the value of the step before it in the worst. Each result now starts at
   1e30 with the plots cleared, a step counts only when every result is finite and under a bound
   that the 1e30 fails, and the changes and the worst deviation are printed only when every step
   counted. A failed step therefore leaves its rows without a figure. The tests run each bench on
   stand-ins with one step that fails (an operating point that has no solution at magnitude 17 on
   the tap bench, and the transfer read beyond a shortened sweep) and find no figure.

Quad headroom
   An slvt quad left 0.11 V across it at ss. The quad is lvt, with 0.22 V.

Tail headroom at midscale
   The summer bench read the tail's headroom with every weight DAC at full scale, where the
   conducting lower-pair gate sits at 0.93 of the supply. At midscale both gates sit at 0.65 of the
   supply and share the current, which leaves the tail at its lowest. The bench now ends with an
   operating point at code 0 on every DAC and prints the lowest tail of the five taps
   (head_tail_mid_v), and the project row tap_tail_headroom holds it to the 0.08 V that the
   architecture gives the tail at ss. It leaves the figure out, and so fails the row, unless every
   DAC's outputs are within 1 mV of each other. The tail is 0.136, 0.113 and 0.160 V at tt, ss and
   ff at midscale, against 0.179, 0.121 and 0.221 V at full scale, and 0.106 V at ss and 0 °C
   (``signoff sim signoff/pufir.toml summer --corner tt``, then ss and ff, and ss with ``--at
   temp=0``, on commit 0ad3fbc). The row runs at each corner's own temperature.

Trim switch capacitance on one side
   The trim sources' drains loaded outp only and moved Cin by 1.3 % with the sign through Miller
   coupling. NAND gating switches both sides off when a bit is low, for 0.001 %.

Bleeders outside the feedback
   Bleeders fixed from pb_sum pushed the common-mode amplifier to its limit, 20 to 30 mV under the
   reference. Every bleeder is now driven by the feedback.

Load conductance
   Bleeder and quad output conductance made 600 ohm look like 255 ohm. The load is 1 kohm, about
   300 ohm in place.

Pair tail rising with temperature
   With its tail mirrored from pb_sum, the cross-coupled pair's ratio is 1.23 to 1.25 times higher
   at 0 °C than at 100 °C at ss, because the pair's gm falls about 12 % from 0 to 100 °C at a fixed
   current and the bleeders' and taps' conductance rises. We tried a tail that rises with
   temperature, the unit tails degenerated by an on-die resistor against an undegenerated reference
   (a threshold difference over a resistor, with no loop to start). With the reference at 1.25 µA a
   fin and the tails at 0.2 to 0.6 µA a fin the tail current rose 13 to 19 % from 0 to 100 °C, but
   the pair's gm still fell 10 %, and the ratio's spread only went from 1.25 to 1.22 (scratch runs
   of the summer deck at ss on commit 285fd04, schematic). The gain was not worth 512 tail fins and
   a current set by a 60 mV difference, so the tail is a plain mirror of 16 unit devices a side.

Summer compression at the largest swing
   The summer bench sweeps a forced differential voltage across the summer with the taps at weight
   zero and reads its secant at 1.1 times the swing of every tap at full scale. Before the pair, at
   ±143 mV, the secant was already 1.1 to 1.3 dB off the slope at zero at ss, because the quads'
   drains on the low side are left 74 mV and the bleeders' on the high side 104 mV. With the pair
   (ratio 0.40 at ss and 100 °C) the swing grows to ±162 mV and the loss to 2.9 dB at ss, 3.9 dB at
   tt and 4.0 dB at ff, with the quads' drains at 46 to 57 mV. A 300 ohm source resistor between the
   pair's tails and 16 fins gave 2.0 dB at a ratio of 0.30. The loss is set by the summer's common
   mode against the larger swing, not by the pair alone, and summer_compression stays open.

Summer gain-bandwidth on the cursor's gain
   The summer_gbw_ss row read the cursor's full-scale gain times the summer's pole, which fell from
   9.1 to 5.0 GHz when the cursor's tail went from 90 to 32 fins, with no change in the summer. The
   bench now gives the product for a tap of 90 tail fins, the cursor's gain scaled by 90 over its
   tail fins, so that moving fins between taps leaves it alone.

Summer offset past its trim
   On 30 mismatch seeds at ss the summer's offset at weight code 0 had a sigma of 34 mV with the
   pair and the first tap sizes, and 42 mV with the taps sized by the reference eye, against a trim
   reach of 102 mV, 2.3 sigma (``signoff sim signoff/pufir.toml summer_mismatch --corner ss`` on
   commits 6ca81af and 1666732). Each quad device was one transistor, so it carried the whole 11 mV
   of threshold mismatch. Four units a device took the sigma to 35 mV, still 2.8 sigma, and the trim
   sources now have twice the fins, for twice the reach, with the switches unchanged.

Summer mismatch seed without an operating point
   In the clean-clone CI run of commit 48d008b one seed of the summer mismatch bench found no
   operating point at ss and 0 °C (trouble at iref), though the same deck had run by hand. The deck
   now carries 1 Gohm on every node, and a seed without an operating point runs again from iref at
   0.36 V. The figures move in the fifth digit.

Pair ratio on a seed past 0.6
   With 18 unit tails a side and 100 ohm between the pair's sources the nominal ratio at ss and
   0 °C, read with the pair's gates held, was 0.51, and one of 30 mismatch seeds reached 0.601
   (summer_mismatch at ss). The worst seeds are those with the largest untrimmed offset, which
   unbalances the pair. 130 ohm between the sources keeps the worst seed under 0.6.

Tap tails at the end stop
   With the tails at 224, 16, 136, 8 and 8 fins the model at ss gave 52.7 mV but trained w2 to its
   end stop (-31), and with 192, 32, 152, 8 and 8 it gave 45.9 mV (model bench at ss, commits
   1666732 and a tree between 3207e11 and 4ef6ea9). The sign-sign training wanders by a few codes
   from one sizing to the next, so tap 2 keeps a few codes of room: 216, 16, 144, 8 and 8 fins give
   51.7 mV with w2 at -27, and the lane then trains w2 to -25.

Weight DAC at code 0
   The ladder drivers' on-resistance left 1.2 mV at code 0. Doubled ladder resistors and 4-fin
   drivers leave 0.25 mV.

Weight DAC over-steering
   Codes 24 to 31 moved the steering by under 0.5 %. A smaller full scale keeps 96 % steered at ss.

Quad fault without an operating point
   With the taps resized, the quad fault puts 22 fins against 14 on one device of the cursor's quad.
   On the patched copy the tap bench found no operating point at one sign of code 22 at tt (dynamic
   gmin, true gmin and source stepping all failed, then the transient operating point), so its rows
   had no figure and the fault counted as a crash, not a catch. Gmin steps a third of the default
   size (``gminfactor=3``) find that point, and the clean bench gives the same figures to the printed
   digit at tt (0.000602 % and 0 %, 468.21 µS at full scale). Two other tries failed: 30 spice3 gmin
   steps lost the first operating point, and dropping ``noopiter`` lost two to three points. The
   patched copy now misses tap_cin_change by 4.10, 3.47 and 4.46 % at tt, ss and ff (``signoff sim
   signoff/pufir.toml tap`` on a patched copy of commit 16b8ce0).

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
   so the bench reads the third.

Trim step moving with the corner
   The trim legs returned to the tail, which floats in reset, so the step spread from 1.39 mV at ss
   to 1.96 mV at tt and slicer_offset missed at ss (8.75 mV). Legs returned through an inverter on ck
   switched on about 8 ps after the tail (0.36 mV a step at tt). Legs on their own clocked footer
   gave 1.32 to 2.5 mV a step and, at three times the current, a non-monotonic MSB. The trim is now
   a 3/8-size input pair driven by its own thr_dac, linear at 1.74 to 2.23 mV a step. The step
   follows the DAC's common mode, which moves with vdd while the input's does not.

Slicer bench run time
   Each trim search is one ngspice run that alters the input between steps and reads the first
   decision, in place of one deck a step. Every step is an operating point and a 145 ps transient,
   about 0.6 CPU seconds at tt and 0.8 at ff.

Offset bench that could not fail
   The trimmed trip point was bisected within ±8 mV for five steps, so the bench printed at most
   7.75 mV, and a seed beyond the trim range clipped at code ±63 and still passed. The search now
   covers ±24 mV in 0.19 mV cells, and a bracket that ends at the window's edge gives no figure, so
   such a seed is not counted and the offset is printed as 24 mV or more. The wider search takes
   eight steps where five were enough, and the bench went from about 275 CPU seconds at tt (commit
   10cff13) to 354 (379 at ss and 500 at ff, commit b3b52ec). Retries only look for a better code
   than one already measured, so they search ±6 mV in six steps. The raw search keeps six steps over
   ±160 mV, because a coarser prediction would send more seeds to a retry of six steps.

Input common mode
   The bench drove the slicers at a fixed 0.53 V, 45 mV above the summer at ss. It now reads the
   summer's common mode from an operating point of the summer as wired in the slice (0.518, 0.485
   and 0.546 V at tt, ss and ff). At ss the lower common mode weakens the main pair against the trim
   pair, so the trim step rose from 1.74 to 1.93 mV and the range from ±106 to ±119 mV. The default
   sparse solver failed both gmin and source stepping on that operating point, and its transient
   start ran for ten minutes without an answer. KLU finds it in 4 to 5 CPU seconds.

Output latch memory
   The output latch holds its decision through reset, and a held decision moves the next trip point
   away from itself by about 0.9 mV at tt and ff and 1.1 mV at ss, so the slicer leans toward
   alternating decisions. Seed 1 at code −1 trips at −1.34 mV from an undecided latch, at −0.49 mV
   after a one and at −2.26 mV after a zero at tt (−0.42, +0.66 and −1.60 mV at ss, −1.32, −0.44 and
   −2.26 mV at ff). We have not traced the path. The held outputs reach xa and xb only through the
   drivers and inverters that those nodes gate. The offset bench met the memory because every step
   solved its own operating point, and gmin stepping, or source stepping where gmin stepping failed,
   left the latch holding a decision in 18 of the 586 steps at tt, 58 at ss and 83 at ff. Such a
   step could move its search by several cells. The bench now starts every step from the undecided
   latch and fails if the outputs start more than 0.1 vdd apart, so slicer_offset leaves the memory
   out. The memory itself is still in the slicer. The figures above are bisected to 4 µV on the
   bench's own deck of commit 55a306b, run outside signoff with the header and netlist of the runs
   below (schematic).

Slicer bench CPU time
   CI was over its CPU budget, and the slicer bench took 375, 389 and 469 CPU seconds at tt, ss and
   ff, all of it in ngspice. Every step solved its operating point by gmin stepping (about 160 to
   370 Newton iterations, and about 2,500 where source stepping took over) and ran a 145 ps
   transient at 2 ps steps (about 300 more). A largest step of 4 or 5 ps is no way out, because a
   trial search then ended at its window's edge. Three changes to the bench, none to the slicer, cut
   the time by half or more at every corner:

   - Each search first solves the instance's operating point at the window's centre with outp and
     outn tied by 1 Ω, and every step starts from its node voltages as nodesets. Newton then
     converges in 5 to 8 iterations to the undecided latch, which the bench checks at every step.
     The outputs start at most 20 mV apart.
   - The clock starts rising at 0 ps instead of 10 ps, from the same operating point.
   - A stop condition ends each transient once xa and xb and the outputs all stand at least 0.9 vdd
     apart and agree, and outp is read there. A decision that is not made before ck falls at the
     slicer is read at 130 ps, where the bench used to read every decision (140 ps with the clock
     10 ps later).

   At ss, ck reaches the slicer at 46.9 ps and falls there at 107.8 ps, and seed 1 at code −1
   settles as follows on the bench's own deck, run like the figures in Output latch memory.

   .. list-table:: Settling at ss, seed 1 at code −1 (trip point −0.42 mV)
      :header-rows: 1

      * - Input from the trip point
        - Settled
      * - ±1 mV
        - 96.5 ps
      * - ±0.1 mV
        - 106.5 ps
      * - ±10 µV and −1 µV
        - after ck falls, read at 130 ps
      * - +1 µV
        - still open at 130 ps

   Within about 10 µV of the trip point the decision is made after reset and can go either way (it
   came out low at +10 µV), as it did when the bench read every decision at that time. In the whole
   run at ss, 28 of the 580 decisions were read at 130 ps and one of them was still open there. The
   latest decision to settle did so at 110.5 ps. At tt and ff every decision settled before ck fell,
   the latest at 90.5 and 77.5 ps.

   .. list-table:: Slicer bench before (commit 2c7ea1e) and after (commit 55a306b)
      :header-rows: 1

      * - Corner
        - CPU
        - slicer_offset
        - raw_sigma
        - Seeds
      * - tt
        - 375.4 s, 155.6 s
        - 1.219 mV, 1.219 mV
        - 32.650 mV, 32.650 mV
        - 32, 32
      * - ss
        - 388.5 s, 193.7 s
        - 1.219 mV, 1.031 mV
        - 31.854 mV, 31.744 mV
        - 32, 32
      * - ff
        - 468.6 s, 165.7 s
        - 1.594 mV, 1.406 mV
        - 34.172 mV, 34.254 mV
        - 32, 32

   The CPU time is the bench's own count of its ngspice runs. It varied with the load on the shared
   machine, and two more runs of the same decks took 136.5 and 154.8 s at tt, 147.9 and 178.9 s at
   ss, and 132.6 and 173.9 s at ff. For seed 1 the raw and first trimmed searches took 10,430, 7,348
   and 8,970 Newton iterations at tt, ss and ff before and 2,792, 3,320 and 3,432 after (``rusage``,
   rerun one after another), which the load does not change.

   At tt every seed's raw trip point is the same and its trimmed one is within one cell. Seed 21
   moved from 0.281 to 0.094 mV, and the last step of its retry started from a held latch in the
   earlier run. At ss and ff the offset fell by one cell to 1.031 and 1.406 mV. There, and for seed
   24's first try at tt, every try that moved by more than a cell and both raw trip points that
   moved came from searches with steps that started from a held latch (Output latch memory). A copy
   of commit 55a306b with only the clock, the transient and the read put back gave the same three
   figures at every corner, with every try within one cell of this bench's, so the figures moved
   with the starting point alone.

   The figures come from ``signoff sim signoff/pufir.toml slicer --corner tt --out build/...`` (then
   ss and ff) on commits 2c7ea1e and 55a306b, on the schematic.

Trim reach against the raw sigma
   The trim, a sign and 6-bit magnitude on a 3-fin pair, reached ±119 mV at ss against a raw sigma
   of 31.7 mV, 3.75 sigma against the 5 sigma that the trim must reach. A seventh magnitude bit at
   the same step needs the trim pair's gates twice as far apart, 0.97 vdd at full scale, and
   thr_dac's network at a common mode of 0.73 vdd has room for half of that. We tried a seven-bit
   DAC centred at 0.5 vdd whose gates swing almost rail to rail on the 3-fin pair. It stepped 1.0 mV
   at ss and reached ±136 mV, because the pair's gain halves at the lower common mode (nominal
   slicer at ss, trip points bisected to 0.44 mV on the bench's own deck outside signoff, on a copy
   of commit 9f77ebb with the DAC so changed, schematic).

   The trim pair now has 6 fins, and its DAC, a cell of the slicer's file, has a seventh bit that
   shares thr_dac's full-scale swing, so each code moves the gates half as far and the step stays as
   it was. The reach doubles to ±244 mV at ss. The pair's gates see the same swing as before, which
   kept the trim linear. The wider pair's own mismatch and a different draw (the DAC has more
   devices) raised the raw sigma at ss from 31.7 to 36.3 mV. The reach is still 6.7 sigma or more at
   every corner.

   .. list-table:: Slicer bench before (commit 63c8fe5) and after (commit 4bd2580)
      :header-rows: 1

      * - Corner
        - Raw sigma
        - Trim step
        - Reach
        - Reach over sigma
        - slicer_offset
      * - tt
        - 32.65, 38.21 mV
        - 2.03, 2.08 mV
        - ±125, ±263 mV
        - 3.83, 6.87
        - 1.031, 1.031 mV
      * - ss
        - 31.74, 36.29 mV
        - 1.88, 1.93 mV
        - ±119, ±244 mV
        - 3.74, 6.72
        - 1.031, 0.844 mV
      * - ff
        - 34.34, 39.63 mV
        - 2.13, 2.25 mV
        - ±131, ±284 mV
        - 3.82, 7.18
        - 1.406, 1.219 mV

   The carry from code 63 to 64 steps 2.05, 1.71 and 2.39 mV at tt, ss and ff, against mean steps of
   2.01, 1.67 and 2.36 mV over the whole range, on the functional bench (``signoff sim
   signoff/pufir.toml slicer_func --corner tt``, then ss and ff, commit 81d292f, its input at
   0.53 V, and the same at tt on commit 4bd2580). The buffers of the upper bits have fins in
   proportion to their conductance, so every upper bit loses the same share to its buffer and the
   carry keeps its step. The figures before come from ``signoff sim signoff/pufir.toml slicer
   --corner tt`` (then ss and ff) on commit 63c8fe5, whose bench leaves the seeds at its window's
   edge out (none was there), and those after from the same command on commits 81d292f and
   4bd2580, which gave the same figures, on the schematic.

Trim DAC in a file of its own
   The seven-bit DAC first stood in its own file, listed with the cells of every slicer bench, and
   signoff refused the slicer_func deck because a deck must instantiate every cell that its bench
   lists, while the trim DAC sits inside the slicer. It is now a cell of the slicer's own file, as the
   bit and gate cells of thr_dac are of thr_dac's.

Raw sigma without the seeds at the window's edge
   The raw search covered ±160 mV and left a seed whose trip point lay at the window's edge out of
   the sigma, which then reads low, and out of the trimmed seeds. It now covers ±320 mV, past the
   trim's reach at every corner, in 5 mV cells (seven steps instead of six), and a seed at its edge
   fails the bench. The nominal slicer's ends at codes ±127 are bisected in ±400 mV in eight steps.
   The raw and nominal searches take 248 steps where they took 210, and the whole bench 606, 636
   and 588 steps at tt, ss and ff against 592, 604 and 646. It took 115.4, 142.7 and 124.0 CPU
   seconds (commit 4bd2580) against 118.7, 129.9 and 128.9 before (commit 63c8fe5). An earlier run
   of the same decks on commit 81d292f took 116.7, 106.3 and 91.8, so most of the spread is the load
   on the shared machine.

Slicer function bench run time
   The functional bench ran 141 transients at every corner: 120 trip-point steps (12 for each of ten
   codes over ±0.35 V), 18 steps of the minimum-input search, and three more. Each trip search after
   the first now starts in the cell of the full search's grid that holds an estimate from the codes
   before it (code 1 from a 2 mV step, code 127 from codes 63 and 64), and takes 6 to 9 steps
   instead of 12. A search that ends on its cell's edge tries the edge and moves to the next cell if
   the trip point lies beyond it, so every search gives the full search's answer. The minimum-input
   search first tries its lowest answer, which passes at tt and ff (0.0506 mV, the window's
   bottom), and each of its runs stops 10 ps after its second decision. The bench now runs 83
   transients at tt and ff and 101 at ss, where the minimum input is 0.641 mV. A test runs the
   bench on an ideal comparator, with a 30 mV carry at code 64 and with a negative trim step, which
   send the searches to the next cells. Every figure the bench prints is the same as before to its
   printed digit at tt, ss and ff (``signoff sim signoff/pufir.toml slicer_func --corner tt``, then
   ss and ff, on commit 15576fa before and 0957b1d after, schematic).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Transients before
        - After
        - CPU before
        - CPU after
      * - tt
        - 141
        - 83
        - 139.0 s
        - 87.2 s
      * - ss
        - 141
        - 101
        - 206.7 s
        - 118.8 s
      * - ff
        - 141
        - 83
        - 185.8 s
        - 92.5 s

Slice instance past its 100th node
   With the 8-bit trims the slice has 104 ports, and the lane's first run at tt found the slice
   unpowered: ck2g never toggled and the supply carried only the 20 µA reference. From an
   instance's 100th node on, ngspice 45 renames a node that shares a parameter's name to that name
   in braces, so the slice's vdd, its 103rd node, became a net of its own called {vdd}. A small deck
   of 104 ports shows it with vdd at the 100th position and not at the 99th. The supplies now come
   right after iref in the ports of pufir_rx, and a test holds the lane's instance to those ports with
   no supply from the 100th node on.
   The lane at tt then compared 127 bits without an error, with a summer eye of 33.98 mV, 0.84 UI
   and 1.08 % between the model's eye and the transistors' (``signoff sim signoff/pufir.toml lane
   --corner tt`` on commit 490a24c, schematic, the logic still driving 7-bit trims, all at −1).

Trip search read at its run's last instant
   With the junctions drawn as shared diffusions, the functional bench's test on an ideal
   comparator stopped with "find(AT) : out of interval": each trip search's transient ended exactly
   at the instant it read, and a run can end a hair before that instant when the clock edges move.
   Each search's run now stops one time step after the instant it reads.

Slicer equaliser with unequal diffusions
   With the junctions drawn by the rule, the slicer's equaliser (a 4-fin PMOS from da to db) carried
   two fins' worth of drain on da and four of source on db. The functional bench then needed
   19.3 mV to decide, against 0.05 mV before, and the deserialiser bench's slicers, deciding on
   2 mV, never changed state (``signoff sim signoff/pufir.toml slicer_func --corner tt`` and ``des``
   at every corner, commit 4ef6ea9). The equaliser is now drawn as one finger, with equal diffusions
   on both sides, and the bench needs 0.05 mV again.

Line mismatch deck with seven trim pins
   The line mismatch deck gained four slicers as the summer's load while the slicers' trims went
   from seven to eight pins, and the deck kept seven, so its first whole sign-off run after both
   (clean-clone CI run of commit c8968c8) found no netlist in it at any corner ("incomplete or
   empty netlist") and its six rows had no figure. The deck's slicers now take the eight pins. The
   bench at tt then gave its figures as before (line_offset 1.12 mV, tap_offset 6.23 mV,
   line_ripple 0.031 mV, a worst loop margin of 82.3° and 4 loops at a rail, ``signoff sim
   signoff/pufir.toml line_mismatch --corner tt`` on commit af65046, schematic).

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

Divider and deserialiser bench run time
   The divider bench ran seventeen 3 ns runs. It runs 13 cycles at a 10 ps largest step, which
   shows settling within 4 cycles, and a later start counts as a bad start. The deserialiser bench
   runs 4.1 ns, the clock bench 1.6 ns from 1.2 ns (their largest steps are in Largest time step of
   the clock and deserialiser benches). The operating points of both need initial conditions on the
   slicer output latches.

   The divider's runs cost about 8.6 CPU-seconds a start state at tt, of which the operating point
   is 251 Newton iterations and the 13 cycles 1,621 more at 321 time points. Every start state now
   runs 11 cycles first, which show settling within three cycles, and a state that shows none there
   runs the whole 13, so the bench reaches as far as before and still asks for two whole periods of
   ck2g after the settling edge. The first 11 cycles of the two runs are the same: one state at tt
   settled at 1.0823 cycles in both, with ck2g within 4 nV, and took 1,631 iterations against
   1,872. KLU (1,796 iterations, 8.8 against 8.6 CPU-seconds), reltol 2e-3 (1,851) and vntol 5 µV
   with abstol 5 pA (1,899) saved nothing. The time goes into the devices of the whole
   deserialiser, at about five iterations a time point. Every state settled as before to all its
   digits at tt, ss and ff, and none needed the long run (``signoff sim signoff/pufir.toml divider
   --corner tt``, then ss and ff, on commit 15576fa before and 0957b1d after, schematic). The CPU
   time at ss rose with the load on the shared machine, while the time points fell by 15 %.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Worst settling
        - Time points before
        - After
        - CPU before
        - CPU after
      * - tt
        - 2.08 cycles
        - 5,457
        - 4,641
        - 129.0 s
        - 102.1 s
      * - ss
        - 2.28 cycles
        - 5,457
        - 4,641
        - 90.7 s
        - 99.4 s
      * - ff
        - 1.97 cycles
        - 5,457
        - 4,641
        - 155.9 s
        - 104.0 s

   The deserialiser bench failed its operating point at ff on commit 15576fa. The default solver
   failed dynamic and true gmin stepping, source stepping and the transient start, after 74
   CPU-seconds, so the row des_pattern had no figure there. Under KLU the point was found, and at ff
   the bench printed 0 errors in 80 bits from bit 5, nibble delays of 34.36 to 37.69 ps and
   258.26 µW (107.5 CPU-seconds), within 0.01 µW of the 3 ps run in Largest time step of the clock
   and deserialiser benches. At tt, though, the first bit moved from 5 to 6, the power from 225.48 to
   225.53 µW and the latest nibble delay from 49.78 to 49.63 ps (125.5 against 122.3 CPU-seconds),
   and at ss every figure was the same (98.2 against 107.5). KLU's operating point at tt only puts
   the first compared bit one later, which the bench finds by itself, so the deck now runs under KLU
   at every corner (``signoff sim signoff/pufir.toml des --corner tt,ss,ff``, schematic, 0 errors in
   80 bits at each). The failure came in with the slicers' 8-bit trims, whose extra DAC bit and
   wider trim pair the deck's slicers carry, because the bench ran at ff on the commit before. The
   clock bench, whose deck carries the same four slicers, met the same failure at ff and runs
   under KLU too, with ck0's duty cycle at 51.16, 51.27 and 51.21 % at tt, ss and ff (``signoff
   sim signoff/pufir.toml clock --corner tt,ss,ff`` on commit 0828713, schematic). The
   bench's run time is unchanged. Its first 1.5 ns let the clock receiver's input coupling settle (Input
   coupling settling), its step is already 3 ps, and the tolerance changes above, on a deck that
   carries the same deserialiser, gave no fewer iterations, so they were not run on it.

KLU on the divider bench
   After the deserialiser was rewritten with its flip-flops as subcircuits, one of the seventeen
   start states stopped at ff on a too-small time step at the clock driver, with KLU. The circuit
   was the same device for device, so the order of the equations decided it. The divider decks use
   the default solver, which costs about 2 s a start state.

Halves slipping at ss
   The 180-degree half's half-cycle retiming missed at ss and the halves slipped by a bit. Its second
   retiming clock is two inverters later.

Hold-register load on the shift with the wire loads doubled
   With every wire load doubled, the deserialiser bench got 20 of 80 bits wrong at ss, and the lane
   32 of 127, all on one half. tt and ff were error-free. At nominal loads the hold registers
   load 116 ps (leading half) and 121 ps (trailing half) after a shift, and the shift registers'
   outputs move 15 to 32 ps after the next. Doubled loads slow the load path from the divider more
   than the seven-inverter shift clock, and the loads land 18 and 6 ps after the next shift. Five
   attempts retimed the load on the shift clock's own chain, and were run on the deserialiser bench
   at ss with the loads nominal and doubled. Retimed on the shift clock's falling edge (cks4 and cks
   as the flop's clock pair, the wrong way round), the loads were 0 errors at nominal loads and 20
   doubled. Retimed two inverters earlier (cks2 and cks1), the load was 80 ps after the shift, but
   the trailing half's retimed ck2g arrived 15 ps before the capture and both halves lost a nibble
   alignment (20 errors at nominal loads). Retimed on cks4 and cks3, the loads were 99 and 103 ps
   after the shift and nominal loads gave 0 errors, but doubled loads gave 19: the trailing half's
   first retiming flop, rt1, takes ck2g 31 ps after it changes at ss, and missed its rising edge.
   Moving rt1 to cks3 and cks2, and then to cks1 and ckd, put its output too close to the second
   capture, with 20 and 15 errors at nominal loads. The deserialiser stays as it was. The fix needs
   the trailing half's copy of ck2g taken at least 40 ps from both of its edges and the load taken
   from the shift clock, checked at every corner with the loads nominal and doubled.

Synchronous deserialiser halves
   The retimed load of Hold-register load on the shift with the wire loads doubled was replaced. Each
   half now runs its shift register, its divider and its hold registers on its own shift clock, and
   a hold register takes the shift register through a mux whose enable is a flop output, so its setup
   and hold margins are a cycle less flop, mux and setup delays and a flop plus mux delay, with no band
   to hit. The trailing half samples ck2g in a latch that closes on the falling edge of its shift
   clock, which is the leading half's shift edge, and decodes its enable from that sample and the one
   before. Both halves load one cycle ahead through two flops, the leading half on the edge at which
   dv1 rises and the trailing half half a cycle later. ck2g falls two cycles after that. The
   deserialiser bench composes its own decks (``python3 -m pufir.des_bench``) with the wire loads as
   specified and doubled, clock duty errors of +-2.5 ps with the loads doubled, and the trailing half's
   clock and inputs moved against the leading half to find the window. The first hand runs of its decks, on the
   schematic, got 0 errors in 64 bits at ss with the loads as specified and doubled, and 0 in 48 bits
   at ff with both, on the netlist of commit 69bd7b3. The steps below failed on the way.

Combinational load enable
   The first enable was a NOR of ph and dv2 with two inverters after it. At ss it settled 108 ps after
   the shift edge, and a hold register loaded on the next edge too (4 errors in 64 bits at ss). The
   enable is now registered, and its decode runs a cycle earlier.

Trailing half's ck2g latch restored by its keeper
   The latch first took c2b and drove the select gate and the enable's gates itself. At ss ck2g came
   25 ps before the latch closed, its 1-fin inverter had not flipped, and the keeper pulled the latch
   node back, so the half loaded a cycle late. The latch now takes ck2g itself, has 2-fin devices and
   drives one inverter.

Divider dividing by six with the wire loads doubled
   With a 1-fin output dv1 took 150 ps to rise through dvb, ph and the decode at ss with the loads
   doubled, dv2 missed it, and ck2g ran at 1.33 GHz. dv1 and dv2 have the 2-fin output flop.

Load enable and its inverse from one flop
   en and enb from the two nodes of one flop's slave both sat near mid-rail for 40 ps at ss with the
   loads doubled, so every mux joined its shift register to its hold register and pulled both to
   mid-rail. Each now comes from a flop of its own.

Decode with one cycle at ss and doubled loads
   The decode from dv1 through the select gate, a NOR and an inverter into the enable flops left 25 to
   34 ps of setup at ss with the loads doubled, and both enable flops missed it on the trailing half.
   A 2-fin NAND now decodes the state two cycles ahead into one plain flop, whose output and its
   inverse feed the enable flops.

Shift registers driving the muxes
   With the loads doubled at ss a shift register's 1-fin output took 100 ps to rise into the next flop
   and a mux, and the hold register never took it. The shift registers have the 2-fin output flop.

ck2g late for the trailing half
   With a 6-fin driver ck2g came 86 ps after the leading half's shift edge at ss with the loads
   doubled. The trailing half's path from ck2g through its latch and decode to its first enable flop
   has 187.5 ps less that delay, and its db and eb streams came a bit late (17 errors in 64 bits). The
   ck2g driver has 12 fins a device and a 4-fin input inverter, and the run gave 0 errors.

Deserialiser bench over its CPU budget
   The first command bench ran six 2.7 ns cases and searched the window at both loads in 8 ps steps,
   at 37 to 57 CPU-seconds a case and 10 to 12 CPU-minutes a corner. Most of a case is fixed cost.
   The first nibble of real decisions reaches the ports at the ck2g rise near 1.3 ns at every corner,
   and at ff 33 CPU-seconds of every case went into the operating point, where dynamic and true gmin
   stepping both fail before source stepping finds it. A case now compares two nibbles and stops at
   1.9 ns. Each stream sends a nibble and then its complement, so every port changes between the two
   nibbles and a register that takes its neighbour's bit shows on either half. The ff decks go
   straight to source stepping (``.option gminsteps=0``), which gives the same point, no node more
   than 0.1 V apart, in 2.7 CPU-seconds. At tt and ss gmin stepping succeeds and leaves the latches
   in another state than source stepping (237 nodes apart at ss), so those decks keep it. The duty
   cases and the window search run with the loads doubled alone, which leaves four counted cases
   and four or five skew cases a corner. A largest step of 8 ps halved the time points of a 2.7 ns
   case at tt but saved no CPU time and gave 19 errors in 48 bits, and 5 ps gave 0 errors for 10 %
   less CPU time, so the step stays at 3 ps (hand runs of the bench's own deck). The bench still
   takes 4.7 to 5.8 CPU-minutes a corner on the shared machine, because every case costs 30 to 44
   CPU-seconds and a window edge inside its reach needs two or three of them.

   .. list-table:: Deserialiser bench, ``signoff sim signoff/pufir.toml des --corner CORNER``, schematic
      :header-rows: 1

      * - Corner, commit
        - Cases
        - Window, loads doubled
        - CPU
      * - tt, 7580445
        - 4 counted, 5 skew
        - -24 (reach) to +56 ps, 80 ps
        - 334 s
      * - ss, 032597d
        - 4 counted, 4 skew
        - -6 to +72 (reach) ps, 78 ps
        - 284 s
      * - ff, 032597d
        - 4 counted, 5 skew
        - -24 (reach) to +40 ps, 64 ps
        - 348 s

Window's low edge inside -40 ps
   The search first started at +-40 ps. At ss -40 ps failed with the loads as specified and doubled
   (8 errors each). With the loads as specified the low edge lies between -35 and -30 ps, and with
   them doubled -24 and -12 ps failed (8 and 12 errors) while -6 ps passed. At tt with the loads
   doubled it lies between -48 and -40 ps (commit 2f87372, a hand run of the bench at ss and ``signoff
   sim signoff/pufir.toml des`` at ss and tt, schematic). An early trailing half shortens its path from
   ck2g through its latch and decode to its first enable flop (ck2g late for the trailing half), and
   the doubled loads lengthen that path. The high edge moves the other way. With the loads doubled
   it lies past +72 ps at ss, between +56 and +72 ps at tt and between +40 and +56 ps at ff, so the
   window's row is checked at every corner. The window meets its 30 ps on width, but at ss with the
   loads doubled ck180 may come only 6 to 12 ps early, against the clock bench's 0.9 ps of skew
   between the phases at ss and the 2.5 ps duty cases. Sampling ck2g later on the trailing half
   would centre the window, and has not been tried.

Stage delay and loss with the wire loads doubled
   With every wire load doubled, each stage gained 1.3 to 2.3 ps at its corner's trim code (33.2 ps
   at ss), the line bench's stage loss at ss rose from 1.99 to 2.26 dB at code 5, and w2 trained to
   its end stop at ss. The 0.15 fF added to each cell's nets is a sizeable part of their load at
   2.1 kohm. The trim chosen again with the loads doubled, and the attempts on the loss, are in
   Stage loss at the line bench's trim code.

Largest time step of the clock and deserialiser benches
   CI was over its CPU budget, so we ran the clock, deserialiser and divider benches at larger
   steps at tt, ss and ff. Each bench keeps the largest step whose printed figures all stay within
   these tolerances of its figures at 2 ps: errors, bits compared and first bit identical, nibble
   delays, t_ck and skew within 0.2 ps, duty cycle within 0.05 points and power within 1 %. The
   clock bench now runs at 2.5 ps and the deserialiser bench at 3 ps. For scale, the clock bench at
   1 ps gives 33.30 ps and 51.20 % at tt (a copy of commit 3ff4f25), 0.16 ps and 0.065 points from
   its 2 ps figures, so the tolerances are about the size of the 2 ps step's own error.

   The 2 ps figures are from commit 3ff4f25 and the others from commit 89fed75, each by ``signoff
   sim signoff/pufir.toml clock --corner tt --out build/...`` (and des, ss and ff) on the schematic.
   CPU time of one run varied by up to 20 % on the shared machine, so the table gives ngspice's own
   count of Newton iterations (operating point included, ``rusage all``) with the CPU seconds of the
   decks that signoff composed, run again one after another on one core.

   .. list-table:: Clock bench
      :header-rows: 1

      * - Corner, step
        - t_ck
        - Duty cycle
        - Skew
        - Power
        - Iterations
        - CPU
      * - tt, 2 ps
        - 33.458 ps
        - 51.135 %
        - 1.346 ps
        - 175.58 µW
        - 4,327
        - 84.6 s
      * - tt, 2.5 ps
        - 33.495 ps
        - 51.147 %
        - 1.372 ps
        - 175.87 µW
        - 3,793
        - 65.6 s
      * - ss, 2 ps
        - 46.186 ps
        - 51.220 %
        - 1.145 ps
        - 143.48 µW
        - 3,681
        - 53.2 s
      * - ss, 2.5 ps
        - 46.202 ps
        - 51.231 %
        - 1.147 ps
        - 143.62 µW
        - 3,414
        - 57.4 s
      * - ff, 2 ps
        - 25.872 ps
        - 51.186 %
        - 1.475 ps
        - 223.28 µW
        - 5,130
        - 77.6 s
      * - ff, 2.5 ps
        - 25.953 ps
        - 51.194 %
        - 1.487 ps
        - 223.58 µW
        - 4,610
        - 64.9 s

   .. list-table:: Deserialiser bench (0 errors in 80 bits from bit 5 in every run)
      :header-rows: 1

      * - Corner, step
        - Nibble delays
        - Power
        - Iterations
        - CPU
      * - tt, 2 ps
        - 45.15 to 49.73 ps
        - 225.32 µW
        - 11,094
        - 199.6 s
      * - tt, 3 ps
        - 45.20 to 49.78 ps
        - 225.48 µW
        - 8,854
        - 162.0 s
      * - ss, 2 ps
        - 62.20 to 69.14 ps
        - 202.33 µW
        - 9,112
        - 155.4 s
      * - ss, 3 ps
        - 62.19 to 69.11 ps
        - 202.48 µW
        - 7,545
        - 125.9 s
      * - ff, 2 ps
        - 34.27 to 37.63 ps
        - 257.84 µW
        - 11,056
        - 195.3 s
      * - ff, 3 ps
        - 34.36 to 37.69 ps
        - 258.27 µW
        - 8,869
        - 159.6 s

   The two benches together fall from 766 to 635 CPU seconds over the three corners. The error does
   not grow steadily with the step, so a step counts only where it holds at all three corners. These
   missed (copies of commit 3ff4f25 with only the step changed):

   - Deserialiser at 5 ps. It held at tt (45.11 to 49.70 ps) and ss (62.20 to 69.05 ps), but at ff
     the nibble delays moved by 0.34 and 0.44 ps (34.61 to 38.07 ps), and by 0.19 and 0.23 ps at
     4 ps. At 7 ps tt got 4 errors, and at 10 ps the run stopped at 1.43 ns on a too-small time step
     at ckp.
   - Clock at 3 ps, with a duty cycle of 51.077 % at tt (0.058 points off). At 4 ps t_ck was
     33.77 ps at tt (0.31 ps off), at 5 ps it was 34.27 ps with 50.93 %, and at 10 ps the run stopped
     at 30 ps on a too-small time step at ckp.
   - Divider at 15 and 20 ps. At each, a start state stopped at tt on a too-small time step at the
     clock driver, so the divider stays at 10 ps (about 240 CPU seconds at tt).

   The model's own clock deck extrapolates t_ck from three edges, which magnifies the step error. At
   tt it gives 33.12 ps at 2 ps, 33.57 ps at 2.5 ps and 33.34 ps at 3 ps (``pufir.blocks.clock_delay``
   run by hand on commit 89fed75 with only its step changed), so it stays at 2 ps.

Delay line offset and gain loops
--------------------------------

Offset built up along the line
   On the worst of three mismatch seeds in4 was 311 mV off. Each stage now senses its output through
   2 MΩ and 10 pF, amplifies it in two resistor-loaded stages of 16 and 8 one-fin units a side, and
   feeds current back into the loads of cells 2 to 5, with the closed loop's corner at about 0.1 to
   0.2 MHz. The worst tap input is 7.1 mV off.

Error pair without headroom
   With 100 kΩ loads the error pair's drains sat 41 mV above its source, the gain was 2.3, and one
   stage kept 36 mV of offset. rvt units with 80 kΩ loads fix it.

Cells coupled through the injector gates
   The unloaded gate node of the injectors raised the 8 GHz loss from 1.87 to 2.16 dB. 0.25 pF a side
   holds it quiet, while 1 pF made the loop peak 4 % near 1 MHz.

Injector current squeezing the tails at ss
   Each injector lowers its cell's common mode, which cost 4.5 % of gain at ss and 100 °C. The
   current is spread over four cells and cell 1 gets none. PMOS return sources took the stage gain
   down to 0.80 and were dropped.

Gain loop's own systematic offset
   About 0.25 mV of systematic offset on a 14 mV reference made 3.5 % of stage gain at ff and 100 °C.
   The reference comes from a dummy replica cell at the chain's common mode, 28 mV at tt.

Gain loop under mismatch
   With mismatch on the gain loop's devices alone, vctl sits at a rail on several stages and stage
   gains run from 0.058 to 3.3. A DC replica's gain error is its offset over its reference, about
   38 mV against at most 30 mV that the cells carry linearly, and 2 % a stage would need about
   0.6 mV. Three attempts on the line mismatch bench at tt gave line gains of 0.000 (offset loop
   alone), 0.0020 (split error amplifier, five injectors, reference at the chain's common mode) and
   0.10 on one seed with an operating point that failed on another (preamplifier's first pair in 16
   units a side, 28 mV reference). line_gain_mismatch stays open. With mismatch on the cell tails
   alone, a perfect loop would still leave stage gains of 0.78 to 1.05.

Line gain at the row's own step
   line_gain_mismatch takes the gain from in0 to in4 for a step of -50 to +50 mV at in0, which is
   the specification's swing behind a termination ratio of 0.25. Run without mismatch, the same
   deck gives stage gains of 0.926 to 0.945 and a line gain of 0.767 at tt, 0.797 at ss and 0.714 at
   ff, against 0.937 small-signal at tt (line mismatch deck with every threshold shift at zero, run
   by hand on commit d859cb7, schematic). The step compresses the line by 1.7 to 2.9 dB, so the row
   cannot be met on any seed until the cells' linear range is wider, whatever holds the gain. The
   bench now prints this figure as line_gain_nominal.

Constant-gm bias for the line
   A constant-gm bias was weighed in place of the four gain loops, because it has no rail to sit
   at. A beta multiplier (K = 4, 2-fin lvt unit, 5.8 kohm) biasing plain 6-fin cells with 2128 ohm
   loads gave a cell gain of 1.014 at 0 °C and 0.951 at 100 °C at tt, 0.910 and 0.831 at ss, and
   1.122 and 1.070 at ff (a stand-in deck of six cells, run by hand, schematic). Over 24 cells a
   6 % fall with temperature is 78 % of the line, so the loops stay for process and temperature.

Main cells' own mismatch with the loops matched
   With the gain loops' own devices (replica, reference, preamplifiers, output amplifier) drawn
   without threshold shifts and the main cells with them, the small-signal line gain on seeds 1
   to 3 at tt was 0.821, 0.811 and 1.056. With every main and auxiliary tail split into one-fin
   units it was 0.900, 0.885 and 0.825, with stage gains of 0.90 to 1.03 (line mismatch deck with
   those edits, run by hand on commit d859cb7, schematic). A loop that is free of its own offset
   therefore still leaves each stage 10 % off, and the gain must be trimmed a stage.

Offset at the error combiner as a gain trim
   A differential current at each gain loop's error combiner (errx and erry, 50 kohm) moves the
   stage gain by about 20 % per 0.1 µA. On the line without mismatch, a search of the currents for
   0.975 a stage at tt and 27 °C, by operating point and a small-signal run at 100 MHz, left 0.973 at
   0 °C and 0.977 at 100 °C with the currents held, because the loop tracks temperature. On seed 1
   stages 1, 3 and 4 reached 0.975, but stage 2 ended at 0.118 with its control at 0.291 V. Near
   -0.1 µA that loop jumps to its upper rail with the gain still above one, and further down it
   settles at a low gain, so the stage gain is not monotonic in the current and a bisection fails
   (line mismatch deck with the currents added, run by hand on commit d859cb7, schematic). A trim
   search must therefore keep the control inside the range where the gain rises with it.

Degenerated delay cells
   To widen the cells' linear range, each cell was drawn with a tail a side and a resistor between
   the sources, so no DC current flows in it and the tails keep a plain pair's headroom, with a
   capacitor across it for the 8 GHz loss. The replica went to a third of the scale, because a split
   tail at a sixth would need half a fin. With 2128 ohm between the sources, 3192 ohm loads and 3.5 fF
   (798 ohm, 532 ohm and 14 fF on the last cell), the line's gain for the row's ±50 mV step rose to
   0.878, 0.854 and 0.854 at tt, ss and ff, and the compression at 1.1 times the swing fell from 2.04
   to 0.77 dB at tt. The stage loss stayed at most 1.91 dB and the tap delay went to 28.85 ps at tt's
   code. It still falls short of the row, and stage 1 drops to 0.934 at ss and 100 °C, because the
   larger loads put the line's common mode 80 to 100 mV under the termination's, while a stage at ff
   and 100 °C reaches 1.0013 and the stage draws 1.025 mW at tt and 100 °C. Without the capacitor the
   loss was 3.41 dB and the delay 43 ps. Half the source resistance (1064 ohm, 2660 ohm loads, 6 fF)
   gave 0.849 at tt and 0.930 on stage 1 at ss (line bench, line mismatch bench's line without
   mismatch and delay bench at each corner, on a study commit cea5e9a off commit 04b8648, schematic).
   With the termination at 0.80 vdd and the replica's loads 0.5 % high, every stage gain lies
   between 0.968 and 0.997 at 0 and 100 °C, the line's gain for the row's step is 0.869, 0.871 and
   0.842 at tt, ss and ff (line mismatch bench, without mismatch), the delay trim table gives codes
   6, 4 and 5, and the lane carries PRBS7 with no error at tt, ss and ff with summer eyes of 85.6,
   60.4 and 96.1 mV (50.5 mV at ss today) and 0.354 pJ/bit at tt. The model's margin at ss is
   23.5 mV (schematic, ``signoff sim`` of the line, delay, lane and model benches on commit 68aa0b2,
   which is not part of the slice). It is not taken yet. Seed 3 of the line mismatch deck at ff
   found no operating point, whatever the start, the shunt or the iteration limits, and it failed
   with that seed's draws on stage 4 alone. It is found by scaling the seed's draws up from zero in
   tenths, each operating point started from the one before, which brings stage 1's loop onto its
   floor rail at three tenths, the branch the full draws sit on. Seed 14 of the summer mismatch
   deck at tt solves with ``.optran 1 1 1 1p 10n 0``. But seed 1 of the summer mismatch deck at ff
   still finds no operating point at 100 °C in any of three tries, nor with the temperature stepped up from 0 °C in quarters, and the planted summer-load fault
   no longer crosses its row (53.6 mV against 50 at ss), so a successor (the same resistors with a
   zero dropped, 18.5 mV) must come with it (hand runs and ``signoff sim`` on commits 1da4503 and
   ffb97fb, which are not part of the slice either). The next steps are that operating point, the
   replica's reference at the row's swing, and the stage gain trim.

Tap offset at a new mismatch draw
   When the delay stage was rewritten with its repeated cells as subcircuits, the mismatch draws
   landed on its devices in a new order. The worst tap input went from 7.1 to 13.9 mV at tt, 7 %
   inside its 15 mV limit, and to 24 mV at ff, where the row is not judged. The first error pair's
   16 units a side give about 4 mV rms, so 14 mV is a 3.5 sigma draw among twelve stages. The pair
   now has 48 units a side and the second stage 16, at the same tail currents. With the same three
   seeds the worst tap input is 6.2 mV at tt, 10.4 mV at ss and 5.2 mV at ff.

Operating point with the loops
   gmin stepping fails with the loops in place, and the transient's operating point failed at ff and
   100 °C. The line decks set nodesets on vctl and the error amplifier's outputs, and the mismatch
   bench reads the operating point from the transient's first sample.

Gain loop at its floor with R and C 15 % high
   At ff with resistors and capacitors 15 % high the highest stage gain was 1.001 at 0 °C and 1.052
   at 100 °C (commit 761235a). vctl sat at 0.31 V, the output amplifier's floor set by errtail at
   0.29 V, where the rvt auxiliary tails still carried 34 µA of a cell's 64 µA. The loop ran short of
   range at the bottom, not at the top. With an rvt output pair (floor 0.07 V lower) the gain was
   0.981 to 1.004. An sram output pair lowers the floor by 0.15 V and gives 0.979 to 0.992 there,
   and at tt, ss and ff the stage gain now stays within 0.954 to 0.986 (0.953 to 0.998 before, the
   top at ff and 100 °C, which the lower floor also brought down). It was kept in commit 6b49bba
   and taken out again, because together with the engines' retimed words it moved the trained codes
   at tt and ss, and w2 trained to its end stop there on the model bench (clean-clone CI run of
   commit d0bd033). With the lvt pair and the retimed words no code reaches an end stop at tt, ss or
   ff. The crossing's gain is 1.05 again, and the tap delay at the ff code is 42.3 ps there either
   way (see Trim code at the passive crossings). Kept open.

Eye search at the end of the weights' range
   w2 and w0 train to within one or two codes of their end stops at every corner, where the eye is
   flat, and the eye search's last step of two codes on a 16-word window decides between 29 and 31.
   With the sram pair in the gain loop, w2 ended at −31 at tt and ss (clean-clone CI run of commit
   d0bd033). On copies of that commit the model bench gave, with the lvt pair, w2 at −28, −29 and
   −30 at tt, ss and ff; with the cursor at code 20, w2 at −31 at tt still; and with the cursor at
   19, no end stop but w0 at 30 and eyes 1.2 and 0.5 mV lower at tt and ff. The lvt pair and the cursor at 21 are
   kept. A search that averages more words before its last step would make the end stop less a
   matter of chance; that is a change to the logic.

Gain loop at its ceiling with R and C 15 % low
   At ss with resistors and capacitors 15 % low the stage gain is 0.229 at 100 °C and 0.544 at 0 °C
   (commits 761235a and 6b49bba). vctl sits at the supply and the cell tails are in triode at 64 mV.
   The loop asks gm = 1/R = 0.553 mS of the input pair, but a 6-fin lvt pair saturates at about
   0.46 mS at ss and 100 °C whatever its current (0.45 mS at 72 µA, 0.46 mS at 118 µA). Three
   attempts, the first on a copy of commit 761235a and the others on copies of commit 6b49bba:

   - Pairs of 9 fins, replica cells at a third of the scale. The crossing's gain is 0.956 to 0.966,
     but the added capacitance lengthens each stage by 4 to 5 ps at the table's codes (35.4 to 36.0 ps,
     tap_delay missed) and the line bench's loss to 2.15 to 2.66 dB.
   - Pairs of 9 fins with every load 13 % lower to take the delay back. The crossing's gain falls to
     0.825 at 100 °C, since the lower load asks more gm again, and the stage draws 1.58 mW there.
   - Pairs of 9 fins with the trim bank cut to 2/4/8/16 fins, and the trim table made again (codes
     6, 3 and 8 at tt, ss and ff). The crossing's gain is 0.959 to 0.968, and at tt, ss and ff every
     row of the line, delay, rl, tap_transfer and summer benches is met: stage gain 0.968 to 0.985,
     stage loss at most 1.96 dB, tap delay 31.03 to 31.23 ps, return loss at least 12.96 dB, and
     the stage draws 0.56 mW at ss against 0.90 mW. The line mismatch bench at tt is unchanged
     (in4 1.12 mV, taps 6.23 mV). But the line's common mode rises from 0.521 to 0.589 V at ss with
     the lower current, and the summer bench's full-scale gain from pad to summer falls from 0.140 to
     0.106 at ss, which the eye at ss, already short, cannot spare. Reverted.

   Kept open. A wider pair meets the crossing's gain, and the line's common mode must then be held
   where the taps were designed for it.

Trim code at the passive crossings
   The gain loop sets gm·R to one, so a cell's delay C/gm follows R, while the trim table is keyed
   by process alone. With R and C 15 % low at ss the delay bench gives 22.8 ps at the ss code (3),
   and with them 15 % high at ff 42.3 ps at the ff code (6). The delay bench was run at other codes
   to see whether any code meets the rows there. At ff with R and C high (commit 6b49bba) codes 0 to
   3 give 29.92, 31.98, 34.03 and 36.09 ps with 1.67, 1.90, 2.14 and 2.40 dB, so codes 0 and 1 meet
   tap_delay and 2 dB, with no code to spare below. At ss with R and C low, with the 9-fin pairs and
   the smaller trim bank above, codes 11 and 15 give 27.48 and 29.70 ps (1.41 and 1.64 dB), inside
   the tap_delay limits but short of T/2. The line bench holds code 5,
   so its loss at ff with R and C high stays 2.96 dB. Nothing that the slice measures gives its own
   stage delay, so no code can be chosen for the crossing on chip. A replica stage locked to the 8 GHz clock,
   whose period is four stage delays, would set the code at every corner, but it needs a new port and
   a review of the architecture. Kept open.

Line mismatch bench at ss and ff
   The bench stepped the pads by a fixed 0.4 V open circuit, so in0 moved by ±53.5 mV at ss and
   ±46.0 mV at ff, where the termination is 15 % off its nominal 50 Ω. The step now follows rscale,
   and the bench fails when in0's step is more than 2 % off 100 mV. The line settles within about
   250 ps of an edge at ss, so the 50 ps read at the end of each 600 ps hold is kept.

Gain loop oscillating at ff
   At ff the line mismatch bench's holds do not settle on two of its three seeds. in2 moves by 19.9
   and 15.5 mV peak to peak over the last 300 ps of a hold, and vctl swings by 3.9 to 5.9 mV at 2.2
   to 2.5 GHz in six of the twelve stages and by 1.2 mV in a seventh (commit 484df04, ``signoff sim
   signoff/pufir.toml line_mismatch --corner ff``). In a quiet run of seed 1's deck, with no step
   on the pads, the first stage leaves its operating point after about 0.5 ns. Its preamplifier
   output then swings by ±0.28 V, and vctl ramps between 372 and 377 mV as the output amplifier
   slews its tail current into the 1 pF on vctl. Gear integration gives the same cycle, and with
   10 pF on vctl the same run stays at its operating point for 3 ns. The loop's crossover is
   therefore too close to the delay through the replica chain and the four preamplifiers. Mismatch
   raises the loop's gain, which grows with the replica chain's output (79 mV in that stage,
   against 20 mV on nominal devices). Without mismatch a step at ff leaves vctl ringing at about
   2.2 GHz with 25 µV peak to peak, and the ring does not decay over 2 ns. At tt the worst hold
   ripples by 0.67 mV, and at ss every hold is still.

   line_offset and tap_offset are read at the operating point, which these stages leave, but in the
   quiet run in2 stays within 0.4 mV of it. Fixed by an output amplifier at a quarter of its size
   and 6 pF on vctl (see Gain loop crossover against the chain's lag). The worst ripple is now
   0.05 mV at ff, and the project's row line_ripple holds it at every corner.

Gain loop crossover against the chain's lag
   An AC analysis of each stage's opened gain loop on the schematic shows the cause. A 0 V source in
   series with vctl, between the output amplifier and the gates it drives, injects the signal, and
   the loop gain is the amplifier's own node over the gates' (``SIGNOFF_CORNER=ff python3 -m
   pufir.gain_loop``, on the line mismatch bench's line with its three seeds and without mismatch).
   With 1 pF on vctl and the 8-fin amplifier (the netlist of commit 3ff4f25, with the script of
   commit 47220b6) the loop crossed over as follows.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Without mismatch
        - Seeds 1 to 3, stages in control
      * - tt
        - 1.26 GHz, 33°
        - nine, 0.08 to 2.89 GHz, −31 to 118°
      * - ss
        - 65 MHz, 89°
        - three, 28 to 162 MHz, 83 to 108°
      * - ff
        - 2.39 GHz, −1°
        - eight, 2.80 to 6.09 GHz, −109 to −12°

   The other stages of each seed sit at a rail, where the loop has less than unit gain. The replica
   chain, the four preamplifiers and the amplifier's mirror lag by about 0.1 ns (38° at 1 GHz), so
   no crossover past 1 GHz can keep its margin. Mismatch raised the low-frequency loop gain from 135
   to as much as 3960 at ff, and the crossover up to 2.5 times, mostly through the larger output of
   the replica chain. A 1 mV step injected at ff without mismatch overshot by 87 % and rang at
   2.35 GHz, still 1.0 mV peak to peak 8 to 10 ns later.

   The output amplifier is now a quarter of its size at the same current density (2-fin pairs and
   mirror, 1-fin tail), so vctl and the DC loop gain are unchanged while the crossover falls by four,
   and vctl carries 6 pF. No transistor was added, so the mismatch draws land on the same devices.
   On commit 47220b6 the loop crosses over at 58 MHz with 88° at tt, 2.7 MHz with 92° at ss and
   128 MHz with 86° at ff without mismatch. Over the seeds it crosses at most at 184 MHz (82°),
   6.8 MHz (90°) and 687 MHz (65°). The same step at ff settles within 2 % in 4.7 ns with no
   overshoot, and in 0.9 to 1.7 ns with at most 0.5 % on seed 1 (``SIGNOFF_CORNER=ff python3 -m
   pufir.gain_loop --step --stop 30 --seeds 0 1``). At tt it settles in 10.4 ns without mismatch. Two smaller changes fell short on copies of commit 3ff4f25 at ff. The
   quarter-size amplifier alone crossed over at 0.74 GHz with 63° without mismatch but at 3.06 GHz
   with −16° on seed 1. A 1-fin tail under the 8-fin pairs crossed at 1.0 GHz with 50°, and the
   pairs' lower current raised errtail from 0.304 to 0.339 V, which left the output device 16 mV
   across it in place of 51 mV and the DC loop gain at 53 in place of 135.

   The four stages carry 24 pF on vctl between them, against 40 pF in the offset loops' sense
   capacitors. From power-up with vctl at 0 V, the loop comes within 1 mV of its operating point in
   163 ns at ff, 284 ns at tt and 688 ns at ss, slewing on the amplifier's tail current into 6 pF
   (``SIGNOFF_CORNER=ss python3 -m pufir.gain_loop --start --stop 3000 --seeds 0 1``, then tt and
   ff). On seed 1 it takes at most 218 ns at ff and 382 ns at tt, and up to 1.54 µs at ss for a stage
   that ends at the supply, so the sequencer's start must wait at least 2 µs after power-up. The benches start from the operating point and see only the loop's DC,
   which is unchanged. The line bench's stage gains and loss are the same to every printed digit,
   and the delay bench's tap delay moves by 1 fs at most (31.408 against 31.407 ps at ff, 31.548 ps
   at tt either way), so the trim table stands. On the line mismatch bench the worst ripple is now
   0.032, 0.0004 and 0.046 mV at tt, ss and ff (0.67, 0.0004 and 19.9 mV before), and the offsets
   are as they were. The line gain at ff rises from 0.0111 to 0.0151, because seed 3's fourth stage,
   which rang, now holds a gain of 1.96 in place of 1.45 (``signoff sim signoff/pufir.toml
   line_mismatch --corner ff``, then tt and ss, commit 47220b6).

   The row line_ripple (at most 0.5 mV) was added for the fix. With the row added it is met on
   commit f67ffc5 (0.046 mV at ff) and missed on a copy of commit 3ff4f25 (0.665 mV at tt). It sees
   a ring as fast as that one, but not the loops as they now are (Gain loop margin in CI).

Taps loaded by a resistor to vdd
   The line mismatch deck loaded the five taps with 1 kΩ to vdd a side, which the five tails pulled
   down to 0.114 V at tt, 10 mV above the quads' sources, with the tails at 0.058 V. Every quad sat
   in triode, and the line drove a load that the slice never has. The deck now loads the taps with
   ffe_load, its trim at zero, and four slicers with their clock high, as on the summer bench. The
   summer then sits at 0.521 V, tap 1's quad sources at 0.353 V and its tail at 0.135 V (seed 1 at
   tt, read from the transient's first solution). The figures barely move, because the taps present mostly gate capacitance to the line either way
   (``signoff sim signoff/pufir.toml line_mismatch --corner tt``, then ss and ff, schematic, before on
   commit 63c8fe5 and after on commit 4e07ca4, which also measures the gain loops):

   .. list-table::
      :header-rows: 1

      * - Corner
        - line_offset
        - tap_offset
        - line_gain_mismatch
        - line_ripple
        - CPU-seconds
      * - tt
        - 1.1213 → 1.1214 mV
        - 6.225 → 6.2249 mV
        - 0.0042 → 0.0042
        - 0.0319 → 0.0314 mV
        - 93 → 91
      * - ss
        - 2.7538 → 2.7537 mV
        - 10.446 → 10.446 mV
        - 0.0002 → 0.0002
        - 0.0004 → 0.0003 mV
        - 57 → 60
      * - ff
        - 1.0179 → 1.0176 mV
        - 5.1546 → 5.1546 mV
        - 0.0151 → 0.0151
        - 0.0458 → 0.044 mV
        - 103 → 111

   line_gain_mismatch stays open, as before. The CPU-seconds vary by about 15 % between runs of the
   same deck on the shared machine.

Slicers balanced at the operating point
   With the slicers' threshold at zero and every tap at weight zero, the summer's outputs are equal
   and each latch is balanced exactly. The operating point of seed 2 then failed at ff (time step too
   small at iref after gmin and source stepping), and without the slicers it was found. The threshold
   DAC is now at half scale, and every seed and corner finds its point. The latches still settle at
   their balanced point in the operating point, so the slicers load the summer as on the summer bench.

Gain loop margin in CI
   line_ripple was read as holding each stage's gain loop stable, but its window is the last 300 ps
   of a 600 ps hold, while the loops cross over at 1.2 to 687 MHz (periods of 1.5 to 830 ns), and the
   pad step never disturbs the replica that the loop regulates. It sees the line settled over the
   window and a ring with a period under the window, not a loop that rings at these rates. The line
   mismatch bench now opens each stage's loop at vctl after each seed's transient, as ``python -m
   pufir.gain_loop`` does by hand, starting from the transient's first solution, and sweeps it from
   1 kHz to 100 GHz. The line without mismatch gets its own short closed run first. The row
   gain_loop_phase_margin holds the worst phase margin to 45° at least.

   A loop is at a rail when its output amplifier leaves less than 25 mV, about kT/q, across its PMOS
   or its NMOS output device. On the railed stages vctl sits 0 to 15 mV from the supply or the
   amplifier's tail, against 31 to 240 mV on the stages in control. Railed loops are counted
   (loops_railed), and one that still crosses over enters the worst with the others. A loop away from
   its rails without a crossover leaves the row without a figure. The margins are as follows, on the
   schematic, from ``signoff sim signoff/pufir.toml line_mismatch --corner tt`` (then ss and ff) on
   commit 4e07ca4.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Without mismatch
        - Seeds 1 to 3, stages that cross over
        - Railed (of 16)
        - Worst margin
      * - tt
        - 57.8 MHz, 87.7°
        - nine, 3.2 to 184 MHz, 82.3 to 120.5°
        - 4
        - 82.3°
      * - ss
        - 2.7 MHz, 91.6°
        - three, 1.2 to 6.8 MHz, 90.4 to 109.5°
        - 9
        - 90.4°
      * - ff
        - 128 MHz, 85.7°
        - eight, 160 to 687 MHz, 65.2 to 84.6°
        - 4
        - 65.2°

   At tt, one railed loop (seed 1, stage 3, 13 mV above its tail) still has a loop gain of 1.96 and
   crosses over at 3.2 MHz with 120.5°, and it enters the worst. Every other railed loop has a loop
   gain under 1. The loop part costs about 11 CPU-seconds a corner (a 3 s closed run and four AC runs
   of about 2 s).

Logic
-----

LMS with the regressors counted from the wrong tap
   LMS drove every tap to an end stop, because its regressors were counted from tap 1 while t_m sits
   at tap 0's peak. A sampled-tap register now sets the origin, and that tap is left to the search.

Search below the noise
   With steps of one LSB over 8-word windows the level's change was under the noise, and the search
   reached only 0.31 to 0.67 of the reference eye at tt. It steps two LSBs over 16-word windows, in
   two passes.

Logic simulation speed
   Icarus ran about 100 words a second, because per-bit assignments fed always_comb blocks that
   triggered themselves again. Whole-vector regressors and bit-parallel population counts run about
   ten times faster.

Slicer trims that only moved up
   offset_cal compared 32 decisions with 32 in a 6-bit sum, so the balance test never went the other
   way. It balances at 16.

Cursor-tap offset closing the starting eye
   A 6 mV offset on the cursor tap closed the eye that LMS starts from, and LMS and the search then
   followed decision errors. offset_cal gained a step with the cursor tap alone at its code, and once
   the PRBS7 checker's reference locks, training uses it in place of the decisions.

Leakage beating the votes at ss
   At ss LMS stayed at zero and the search settled a UI late, because leakage every 32 words beat the
   weak votes. Leakage is every 64 words over 2048 LMS words.

Check phase reading stale counts
   The check phase read the checker's counts before its restart had arrived. It waits four words.

Reset that never fired in Icarus
   The asynchronous reset started at 0 with no edge, so it never fired. The testbench starts it
   unknown.

Trim shift on unsigned part-selects
   The midpoint shift of the slicer trims mixed unsigned part-selects. They are cast with $signed.

LMS on a subset that circled the pattern
   With the taps voting on eight bits a word at offsets 0, 8, 16 and 24 in turn, the voting bits met
   the 127-bit PRBS7 in four clusters that drifted by one position every four words. LMS, updating
   every eight votes, followed each cluster's own statistics round the 508-word cycle: at ss w2 swung
   between 0 and −9 with that period and the search then settled a UI late, at an eye ratio of −1.4 in
   the logic bench's ss case (``python3 -m pufir.logic_bench`` on the work before commit 197b5e4). The
   slot now slips back one every fourth word, so that any 20 words vote on all 127 positions, and in
   the same case LMS at ss reached w2 = −19 within about 500 words at noise seeds 1 to 3.

Level on eight bits a word
   With the level also voting on eight bits a word, a decimation of 2^3 votes made it too noisy at ss,
   where the +1 level is about two threshold codes: LMS stayed near w2 = −3 and the search settled a UI
   late again (eye ratio −1.56 in the ss case, logic bench at commit 556d944). At 2^4 votes its
   reversals came four times slower than before, and a level phase ran out of its 1,024 words in
   training from the best codes at seed 2 (commit 197b5e4), and out of 4,096 words after LMS from the
   second start point at seed 1. The level votes on the whole word again, at 2^4 votes as before, which
   adds about 190 cells to ``lms_adapt`` in synthesis.

Leakage counted in updates
   Leakage now comes on every 2^L-th update of a tap rather than every 2^L words, so that fewer voting
   bits do not let it pull the weights toward zero. At L = 2 the two start points ended 3 to 7 LSB
   apart at noise seeds 1 to 3 (w3 and w4 from the second start), and at L = 1 they end 0 to 2 LSB
   apart at seeds 1 to 5 (logic bench cases on the work before commit e2f9c39). L is 1 after reset.

Population counts with array locals in Icarus
   An always_comb block that called a population count built on unpacked-array locals never left time
   zero in Icarus, which makes such a block sensitive to every bit of arrays that the call itself
   writes. The counts add masked vector fields or loop on a scalar.

Search count on the longest word-clock path
   With the fewer cells, synthesis mapped the search's path from the checker's reference through the
   32-bit miss count to its baseline at 1,534 ps, against 1,506 ps for the longest word-clock path of
   commit 51f5c42 (the trim shift's product), both timed by OpenSTA on the synthesised netlist at the
   slow corner with ideal clocks and no wires. The search now registers each word's miss count and adds
   it a word later. Its writes reach the slice a word earlier than before, so the counted words still
   follow the four settling words.

Search window
   Over tt, ss and ff and noise seeds 1 to 3 on the model bench's front ends (the model, from block
   decks that this work leaves as they were), the logic's trained eye came to 0.916 of the reference
   eye on average at 16-word windows (0.861 at worst) and 0.950 at 32-word windows (0.924 at worst),
   with leakage every fourth update, and the old logic to 0.930 (0.858 at worst). The window is 32
   words after reset, which makes training about 30 % longer. With leakage every second update, as
   after reset, the average is 0.952 (0.893 at worst).

LMS served in turn, and the checker locked a bit late at ss
   With one tap served a word on all 32 bits (commit f4c9945), the logic bench's ss case failed:
   LMS left w2 near 0 and the level phase timed out (failed:level_pos after 3,180 word cycles). A
   record of the adaptation's words in the LMS phase showed the error bits agreeing with the next
   data bit, where the front end's own decisions agree with the bit before. The PRBS7 checker had
   locked onto the pattern one bit late within the first eight words of LMS, which its 48-error
   test allows when the cursor alone leaves the decisions halfway between two bits, so every
   regressor sat one UI off and w2's regressor carried no correlation. The subset votes of commit
   e2f9c39 met the same lock test unlocked in those words and trained on the raw decisions. See
   Sampled tap started at the cursor's code for the fix.

Cells of the served taps
   One vote datapath on 32 bits takes two 32-bit population counts and a 33-bit five-way select
   of the regressors. ``lms_adapt`` synthesised alone fell from 4,793 to 4,499 cells, but the whole
   logic rose from 9,060 to 9,461 cells in the flow's synthesis (commits 63c8fe5 and f4c9945), so
   serving the taps in turn does not reach the cell count that the router's time needs.

Where the adaptation's cells went
   Each trial below synthesised ``lms_adapt`` (with ``eye_search`` inside it) alone through the
   flow's own synthesis (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... DESIGN_NAME=lms_adapt
   synth``) with one piece removed, on commit 7f5b3ed. The 32-bit served-tap vote cost about 1,250
   cells (its two 32-bit population counts, the 33-bit five-way regressor select and the 66 bits of
   the word held for the late vote), one 32-bit population count about 220, the level's two counts
   about 870 together with what the search then loses, and the search about 1,030 in place (1,612
   alone). The write-back rebuilt the whole 84-bit code bus from five adders and clamps. Flops were
   307 of the 4,499 cells, and about 260 cells were buffers.

   .. list-table:: Cells of lms_adapt with a piece removed (commit 7f5b3ed)
      :header-rows: 1

      * - Trial
        - Cells
      * - as committed
        - 4,499
      * - no eye search
        - 3,468
      * - no tap vote
        - 3,249
      * - one of the tap vote's two counts
        - 4,281
      * - no level counts
        - 3,632

Adaptation at a half of its cells
   The engine now votes on the eight middle bits (12 to 19) of the served tap's word, so that the
   regressors two UIs either side are in the same word and no word is held. The level and the
   search share one 32-bit count of the samples beyond the threshold: the level takes twice that
   less 16 as its vote, and the search counts hits over whole PRBS7 periods, where the +1 samples
   are exactly 64 a period. One code is written a cycle through one adder and clamp, and the search
   moves and moves back one tap a word instead of holding the five codes. ``lms_adapt`` with
   ``eye_search`` came to 2,260 cells (173 flops) against 4,499, and ``eye_search`` alone to 816,
   on commit dbd4d2f. A 16-bit vote came to 2,982 cells with two level counts, and 2,689 with one.

Stale leak on the level's writes
   With one adder for every write, the level's writes took the leak flag of the last tap update,
   which moved the threshold one LSB toward zero on each step, so a level step of one went nowhere
   and the level phase at ss ran out of its 1,024 words (``train`` at ss on the work before commit
   bb91562). A level write now carries no leak.

Turn counter past a shortened cycle
   A cursor register write that shortens the LMS cycle from five turns to three left the turn at 3 or
   4, which counted on through 7 and pointed the regressor select outside the word, so the vote read
   unknown in Icarus (``votes_job``, before commit dbd4d2f). The turn now wraps from any turn past
   its cycle, and such a turn serves no tap.

Sampled tap started at the cursor's code
   The sampled tap is 0 at every corner and the cursor 1, so with the cursor alone the decisions
   sit halfway between two bits, and the PRBS7 checker's 48-error lock test passes a reference a
   bit off. At ss that trained w2 on the wrong bit (weights [−14, 21, 30, −7, −14], eye ratio −1.08
   in ``train`` at ss with the start write disabled, on commit bb91562). The sequencer now writes a
   sampled tap found at zero to the cursor's code as LMS starts, and the same run trains to an eye
   ratio of 0.936 at ss in 7,466 word cycles (logic bench, commit dbd4d2f). Half the cursor's code
   gave 0.760 at ss. From the odd code 21 the search's steps of two took w0 to its end stop of 31 in
   the model bench at tt and ss (``signoff sim signoff/pufir.toml model``, commits bb91562 and
   dbd4d2f), so the start is the cursor's code made even (20), and the logic bench then trains to
   0.960, 0.880 and 0.975 at tt, ss and ff (commit 4ad1e9f).

Two start points with the sampled tap started
   With the sampled tap at 21 in LMS, LMS alone from the logic bench's two start points ends at
   [21, 21, −31, −8, 8] and [21, 21, −21, −18, 14], 10 LSB apart with w2 at its end stop (logic
   bench, commit dbd4d2f), at 4,096 LMS words still 7 LSB apart, and from the even start 8 LSB apart
   (commit 4ad1e9f). The case failed. The model bench at tt also ended with w2 at −31
   (trained_end_stops 1, commit 4ad1e9f), against 0 at ss and ff.
   With the sampled tap at 21 the LMS solution puts w2 at its end stop, which the case reads as a
   runaway, and w3 and w4 move along a slow direction of the eight-bit votes.

LMS on the valley of the half-UI taps
   On the logic bench's front end at tt (``pufir.train`` with the search skipped, commit a1f2b2f),
   LMS alone reached about [20, 21, −23, −10, 6] within 700 words from a zero start and then crept
   about 1 LSB every 100 words toward [20, 21, −31, −7, 7], with w3 moving toward zero as w2 moved
   out. The taps 2, 3 and 4 sit half a UI apart and the slicers sample once a UI, so many weight sets
   cancel the same post-cursor, and the leak of one LSB a 2^L updates moves along that valley to the
   set whose magnitudes sum lowest, which loads w2. With leakage off the two start points ended at
   [20, 21, −31, −10, 9] and [20, 21, −18, −26, 18]. The model bench at tt showed the same creep
   (w2 at −31 by word 1,900 of LMS). At votes of 2^2 the leak crossed the valley within 1,000 words,
   but from the cursor's code (20) it ended at −31 and w3 near zero from both starts.
   A leak in proportion to the weight (the weight's magnitude over 2^(5+L) accumulated each
   update) kept w2 inside, but with almost no force along the valley the weights wandered ±4 LSB
   over thousands of words, and the two starts ended 4 to 9 LSB apart at L = 0 and 1, with an LMS
   phase of 2,048 to 8,192 words. A sampled tap started at three quarters of the cursor's code (16)
   still crept to −29. Started at half (10), at votes of 2^2, both starts end at [10, 21, −23, 0, 1]
   within 1,500 words. The search then has further to raise the sampled tap, and with two passes
   the 210 mV case at ss trained to 0.792 of the reference eye, so the search makes three passes
   (0.894 in that case, commit d0714cb). The model bench then trains with no code at an end stop at
   tt, ss and ff.

Swapped weight DAC bits no longer caught
   With the sampled tap started by the sequencer, training on the model with bits 2 and 4 of the
   weight DAC swapped no longer stops below code 8. From the cursor's code made even (20) the search
   stops w0 at 22, and LMS takes w2 through the weak codes 8 to 11 to −15, which the swap makes
   about code 27, so the trained eye is 0.847 of the reference at ss (model bench on a patched copy
   of commit a1f2b2f). From half the cursor's code the search takes w0 to 14, about code 26 with
   the swap, and the trained eye is 0.873 at ss and 0.932 at tt (commit d0714cb), so
   trained_eye_ratio at 0.8 does not catch the fault. Starting the search at the cursor's code made
   even after LMS at half of it gave 0.843 at ss. The fault was caught while the sampled tap
   started at zero, where the search stopped w0 at 6.

   The architecture asks the weight DAC to be monotonic, and no row held it. The tap bench, which
   already sweeps every weight magnitude of both signs, now also reads the tap's transconductance
   into the summer at each of them and counts the magnitudes whose weight is not above the one
   below (row tap_weight_monotonic). The clean tap gives 0 at tt and the patched copy 3, at codes
   8, 16 and 24 (``signoff sim signoff/pufir.toml tap --corner tt`` on commit 767fc20 and on a
   patched copy, schematic), so the fault is aimed at that row and reruns the tap bench in place
   of the model bench.

Offset calibration on one count of a masked word
   With the slicers walked in turn, offset calibration first counted a 32-bit word chosen between the
   data and error words, shifted by the slicer's half and masked to its bits. The flow's synthesis
   (``make -f $FLOW_HOME/Makefile synth`` with ``flow/config.mk`` and the module as
   ``DESIGN_NAME``, on the work before commit 5c10e21) mapped ``offset_cal`` alone to 1,090 cells, and
   to 718 with the count taken on the data word directly, so the select and mask in front of the adder
   tree cost about 370 cells. The count now takes the 16 bits of one slicer's half, chosen by a
   four-way select, and ``offset_cal`` maps to 844 cells.

Cursor step counting the halves word by word
   The first single-count cursor step took sd0's bits and sd1's bits from alternate words. Those 256
   decisions met some PRBS7 positions four times and others not at all, so the pattern alone put the
   count anywhere from 126 to 133 against a balance of 128, and the step walked on the pattern. Training
   at ss in the logic bench failed at noise seed 1 (eye ratio −1.53, the search a UI late) and at seeds
   5 and 7 (level_pos time-out with LMS left near zero), where the logic before this change trained at
   seeds 1 to 8. The step now counts eight words of sd0's bits and then eight of sd1's, which meet every
   position twice and two more, as 256 consecutive bits do, and seeds 1 and 5 train. Seeds 7 and 9 of
   10 still end at the level_pos time-out with LMS near zero, and the logic before this change fails
   seed 9 the same way, so LMS at ss from the cursor alone stays fragile (``pufir.train`` at ss with
   seeds 1 to 10 on both).

Population counts of eight bits as masked trees
   A masked adder tree maps a lone 8-bit count to 23 cells against 32 for a chain of increments, but
   with it in the LMS votes the flow's synthesis of the whole logic grew from 8,148 to 8,372 cells
   (commit 5c10e21 and that commit with the tree). The 8-bit count stays a chain, and the 16- and
   32-bit counts are masked trees (58 and 128 cells alone, against 89 and 200).

Time-outs compared in log2
   With the time-out registers held as log2, passing the sequencer the exponents and comparing
   ``phase_words >> n`` with zero gave 8,176 cells against 7,985 with the registers decoding 2^n and
   the sequencer comparing as before (the flow's synthesis of commit f79e768 and of that commit with
   the exponents), so the registers decode.

Second tap at its end stop at ss
   On the merged slice (the adaptation served in turn with the slicers' 8-bit trims and the block
   decks' cuts) the model bench at ss trained w2 to −31, with w0 at 30, w3 at −22 and w4 at 13, and
   0.956 of the reference eye (``signoff sim signoff/pufir.toml model --corner tt,ss,ff`` on commit
   44e4bef, schematic). At tt and ff w2 stays at −28. The reference weights at ss put taps 0, 2 and 3
   at full scale (1.0, −0.999 and −1.0 of it), so a training that comes near the best eye meets the
   end stop. The logic before the adaptation was served in turn stopped at 0.871 of the same eye with
   w2 at −28. The range of the taps is what binds, and the row trained_end_stops stands in
   ``signoff/pending`` until the taps' sizes follow their end stops.

Logic layout
------------

The flow bench (``python3 -m pufir.flow``) takes ``pufir_logic`` through the kit's stock OpenROAD flow
on asap7 with ``flow/config.mk`` and ``flow/pufir_logic.sdc``. These failures were met on the way.

Adders as ripple chains
   The platform's half- and full-adder mapping turned the population counts and the 16-bit sums of
   the eye search into ripple chains of HAxp5 and FAx1 cells, and the worst word-clock path took
   2.25 ns at the slow corner before placement, against 2 ns. Without that mapping (``ADDER_MAP_FILE``
   empty) abc builds them from gates, and the same path takes 1.57 ns for 18 % more cell area.

Population count on the gearbox's words
   The gearbox loads its words on the ck2g edge where the word clock falls, so a path from them into
   the word clock has two ck2g cycles (1,000 ps), and the eye search's population count took 1.5 ns
   of them. The engines now take the words from registers on ck_word, a word cycle later, and the
   gearbox's outputs reach only those registers and the rx_data and rx_error ports.

Word clock used as data
   ck_word was count[1] itself, so its net also fed the counter's next-state logic. The word clock
   then reached data pins through that logic, and the tree builder made small trees on the counter's
   nets. The word clock is now a register of its own, loaded with the next count[1], whose net
   drives only the clock tree and the port.

Tree builder crash on the word clock's gate
   The generated clock sits on the inverter behind the word-clock register, because the registers
   have only a QN output. The stock CTS step first clones clock inverters next to their loads, took
   that inverter away and then crashed (signal 11). ``flow/pre_cts.tcl`` marks the inverter
   don't-touch before that step.

Word clock without a tree
   The port buffer that placement puts on ck_word counted as a clock buffer, so the tree builder
   skipped the net and left 1,041 sinks on one inverter. ``flow/pre_cts.tcl`` removes that buffer, so
   the port hangs on the word clock's tree like any other sink.

Hold on the gearbox's words
   With the ordinary same-edge hold check, the word-clock registers behind the gearbox's words
   missed hold by 462 ps after the clock tree (the word clock's latency through its register, its
   inverter and its tree), and hold repair stalled at 306 ps short with 416 buffers added. The words
   change only where the word clock falls, so the constraints now give that path two ck2g cycles
   for hold as for setup, which is what the logic does.

Equivalence check on port order
   yosys-abc's dsec pairs the inputs and outputs of two AIGER files by position, and the routed
   netlist lists its ports in another order than the synthesised one, so dsec found them different
   in 0.01 s. The flow bench now builds a miter in Yosys, which pairs the ports by name, and proves it
   with dprove (about 45 s). A changed gate in the routed netlist was not refuted by dprove within
   10 minutes, so a wrong netlist fails the bench by its time-out rather than by a verdict.

No LVS on asap7
   The stock flow's ``make lvs`` stops at once with ``Error: cdl.tcl, 5 can't read
   "::env(CDL_FILE)": no such variable``, because the platform gives no CDL netlists of its cells and
   no LVS deck. The equivalence check above stands in, and the row stands in ``signoff/pending``.

Detailed routing time
   The flow bench takes about 64 CPU-minutes, 45 of them in the detailed router. Pin access (about
   3.6 CPU-minutes, once for global and once for detailed routing) and the router's first two passes
   (about 15 CPU-minutes each, with 3,717 violations left after the first and 330 after the second)
   barely shrink with the floorplan. Three attempts, run directly with ``python3 -m pufir.flow`` on
   two threads:

   - A floorplan at 35 % with a density of 0.45 (commit 0292186) was only 13 % faster halfway
     through the first pass.
   - Synthesis for area (``ABC_AREA``, commit 1c960b4) gave 16,011 cells against 16,539 and slacks of
     61.5 and 64.1 ps at the slow corner, but took 65 CPU-minutes in all, with a first pass of 14.5.
   - Floorplans at 30 % with 0.45 and at 25 % with 0.35 (commit 1c960b4) left 593 and 666
     violations at 30 % of the first pass, against 657 at 45 %, and reached 60 % of it no sooner.

   The floorplan stays at 45 %, and the flow runs on four threads to shorten its wall time. With the
   flow and its planted fault, CI takes more than the 150 CPU-minutes that a 2-core machine allows.
   Most of the cells are in ``lms_adapt`` (about 7,400 of 12,500 generic cells), whose tap votes
   take two 32-bit population counts and two shifters for each of five taps every word. The taps
   now vote on eight bits a word (see Logic), and the stock flow's synthesis maps the logic to
   9,060 cells against 14,697 (commits e2f9c39 and 51f5c42).

   The smaller logic did not shorten the router. The flow bench on an earlier cut of it (8,704
   cells from synthesis, on a trial merge of commit 556d944, while other benches shared the machine)
   routed clean with slack met at both corners, but took 92 CPU-minutes and 33 minutes on four
   threads. The router's first two passes took 22.6 and 22.0 CPU-minutes with 2,304 and 226
   violations left, and pin access 6.3, so each pass costs about as much as on the larger logic.
   Later trials (below) show that the router's time does follow the cell count; this one ran while
   other benches shared the machine. The whole of CI stays over its budget (``signoff/pending``,
   flow_run_time).

   Four more trials ran the stock flow by hand on commit 10cff13 (``make -f $FLOW_HOME/Makefile
   DESIGN_CONFIG=flow/config.mk route`` with the settings named, one run folder each, other work
   sharing the machine):

   - One free site each side of every cell in detailed placement cut pin access from 5.5 to 0.6
     CPU-minutes, in global and again in detailed routing, because abutted cells make the router
     search their pins as clusters. One site in global placement as well gave the same, but its
     padded density of 0.63 is over the placer's 0.60, so only detailed placement is padded.
   - One, two and four threads gave the same router time within 10 % (first pass 19.8, 21.9 and
     20.8 CPU-minutes), while global routing took 3.2 CPU-minutes on one thread and 8.5 on four, and
     placement and the clock tree also less. The flow bench now runs everything before detailed
     routing on one thread and the router on two. A check of the padded flow through the flow bench
     (``signoff sim signoff/pufir.toml flow``, commit 508bda2 with the router on four threads while
     other benches shared the machine) routed with no violation and slacks of 89.22 and 63.34 ps at
     the slow corner and 172.73 and 25.92 ps at the fast one, in 82 CPU-minutes, 64 of them in the
     router.
   - A global-route layer adjustment of 0.5 for the platform's 0.25 left the first pass's pace
     unchanged (447 violations at 40 % after 7 minutes, against 447 at 50 % after 7.6).
   - Two sites of padding left the first pass no faster than one.

   With padding the router still takes about 57 CPU-minutes, about 22 in each of its first two
   passes, and leaves about 2,300 violations after the first, most of them M2 end-of-line keep-out
   (855) and rechecks (422) at the cells' M2 pin access. The global route is not congested (M2 34 %,
   M3 27 % of their resources), so the passes' time comes from the cells' pin shapes under the kit's
   M2 rules, which no flow setting we tried changes.

   Three more trials on the database of the clean-clone CI run of commit ceb9ef4 (router on two
   threads, other work sharing the machine) settle what sets the passes' time:

   - Signal layers up to M5, and up to M4 (``set_routing_layers`` written into the clock tree's
     database, then global and detailed routing again): the first pass reached 50 % after 4.4
     minutes in both, against 3.8 in the CI run. The upper layers cost the router nothing.
   - Synchronous resets in every engine on the word clock (commit 2c7ea1e with ``or negedge
     rst_n`` taken out of their ``always_ff`` lines), so that the flops map to the smaller
     DFFHQNx1: 9,482 cells from synthesis, the first pass at 50 % after 3.9 minutes. No faster.
   - The same logic with ``lms_adapt`` replaced by a stub that drives its outputs to zero, a trial
     that is not product logic: 4,542 cells, a 72 by 72 global-routing grid against 97 by 97, and
     first and second passes of 10.7 and 11.5 CPU-minutes against 19.3 and 21.7, with 947 and 68
     violations left. The router's time follows the cell count after all; the earlier trial on
     8,704 cells ran while other benches loaded the machine.

   The budget therefore needs a smaller logic. ``lms_adapt`` is half of it, because each of five
   taps votes in parallel every word; voting one tap a word might cut its vote logic to near a
   fifth, at five times the word cycles of training. That is a change of the logic's
   architecture, not made here.

Router's count against a check of the routed database
   ``drt::check_drc`` run alone on the routed database (``5_2_route.odb`` of the flow bench's run on
   commit 0292186, 4 minutes on one thread) lists 106 marks where the router's last pass reports
   none: 70 end-of-line keep-out, 17 metal spacing, 7 corner spacing, 7 end-of-line spacing and 5
   minimum width, on M2 to M4. Each names a single net and covers a few nanometres. The final
   database gives the same 106, and so does the database of the flow bench run on commit 7b42301
   (1.3 minutes on four threads there).

   The marks come from the check, not from the layout. ``check_drc`` takes no layer range or rule
   options and reads the routing layers from the database, as the router does, so the two see the
   same settings. A check of the whole die splits it into tiles of seven gcells (3.99 µm), and every
   one of the 106 marks lies within 36 nm of a tile edge, on the track next to it (M2 at
   y = 3.969 µm, M3 at x = 31.941 µm and a few more). 84 of them lie on a wire that the database
   holds, mostly a piece 33 to 36 nm long between two vias, and fall in the 2 to 8 nm between the
   two via pads, as if the piece were missing. The same database checked in 324 boxes of one tile
   each, shifted by half a tile, gives no mark at all (18.3 CPU-minutes in three single-thread
   sessions).
   flow_violations reads the router's own count.

Planted layout fault rerunning the whole flow
   The planted layout fault cut the detailed router's iterations, so its rerun went through the
   whole flow (62.0 CPU-minutes in the CI run of commit 401dc9e), and the flow bench with its fault
   took about 134 of CI's 150 CPU-minutes. The bench now runs the flow in stages (floorplan, global
   routing, the rest) and stops at the first that fails, and the planted fault is a floorplan far
   too small, which the floorplan density catches before placement in about 3 CPU-minutes.

Small floorplan unseen by the global router
   We first aimed the fault at the global router's overflow, but on asap7 the global router finds
   room for a floorplan that is far too small. Global routes of placed databases, made by a script
   of our own with the flow's global-route arguments (``make ... place`` on commit 51f5c42 with the
   setting changed in a wrapper configuration), gave no overflow at all for a core utilisation of
   85 % (the placer raised its density from 0.60 to 0.95 by itself, GPL-0302, and M2 was 45 % used),
   for core aspect ratios of 10 and 100, or for the present floorplan routed on M2 and M3 alone.
   Only layer ranges far narrower than the flow's gave overflow: 10 tracks on M2 and M3 at 85 %, and
   2,072 on M6 and M7 at 45 %. A ``MIN_ROUTING_LAYER`` of M6 in the configuration did not narrow
   them, because the global router then starts at the clock's M4. Reaching global routing also
   costs 23.5 CPU-minutes on this logic (7.7 of them in pin access), past the 10 that the fault
   may take. The fault is therefore caught by the floorplan density, the figure that the placer
   compares with its target, and the overflow row stands for congestion that the global router
   does see.
