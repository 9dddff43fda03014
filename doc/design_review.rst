Design review
=============

Before any design work the plan was read against the specification and the locked limits, with
hand and numpy arithmetic and no circuit simulation. A second reading of the plan added three cases
(S1 to S3), the first transistor lane added R12 to R20, and the change that answered them had one
fresh reviewer of its own (C-R1 to C-R6). Each finding is listed with the case that fails, its
severity, the fix in the design or the reason there is none, and the test or run that covers it.
Unless a line says otherwise, the figures come from the sign-off run named in the README, on the
schematic. A finding that is still open has its rows in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - R1
     - serious
     - Five constant tails through a plain resistive summer leave at most 0.215 V of drop at ss, so a full-scale tap gives about 82 mV and the eye falls under 50 mV.
     - ``ffe_load`` has PMOS bleeders under common-mode feedback carrying most of the taps' current, and a 7-bit summer trim.
     - ``benches/summer.sp`` with four slicers as the load: lowest common mode 0.477, 0.509 and 0.539 V at ss, tt and ff with every tap swinging. Row summer_common_mode is met.
   * - R2
     - serious
     - With data on the quad, a tap at 10 to 50 % of full scale expands by 2 to 7 dB at ±200 mV, so a model with one small-signal response a code misses the transistors.
     - The quad runs in moderate inversion behind the termination's quarter, and the model takes each code's large-signal transfer.
     - ``benches/tap_transfer.sp`` at three codes, ±27.5 and ±55 mV, at 0 and 100 °C: worst 0.50 dB. Rows tap_linearity and model_agreement are met.
   * - R3
     - serious
     - With error only at the data instant, a half-UI tap's regressor adds no condition of its own, so the codes drift to an end stop.
     - Updates only where the data matches the threshold's sign, and leakage of one LSB every 2^L updates.
     - Logic bench case ``two_start_points``: the codes from two start points end 0 LSB apart.
   * - R4
     - serious
     - The clock edge at t_m + t_ck samples at t_m + 2 t_ck, 0.44 UI off centre at ss.
     - The bench clock edge is placed at t_m − t_ck, with t_ck from the clock deck at the corner.
     - ``tests/test_channel.py`` holds the ladder's pulse response to the FFT of the S21 and its delay within 2 ps. The lane's prbs_errors rows are met at every corner.
   * - R5
     - serious
     - A T/2 stage of n first-order cells loses 4.2, 3.2 and 2.5 dB at 8 GHz for n = 2, 3, 4, so tap 4 is down 10 to 17 dB.
     - Stages of six cells, at most 2 dB a stage.
     - The line bench: worst loss 1.99 dB at ss. Row stage_loss is met.
   * - R6
     - serious
     - Offsets are trimmed at weight zero, but the taps' own mismatch shifts the summer by 4 to 5.5 mV sigma with the cursor at full scale, and nothing corrects the data slicers.
     - The sequencer measures both levels and shifts every slicer trim by their midpoint.
     - Logic bench case ``tap_offset_trimmed``: the data slicers end −0.23 and +0.77 LSB off.
   * - R7
     - serious
     - A divider reset from a register can stop the clock that the logic runs on.
     - The divide-by-4 in ``des_1to4`` is self-starting and has no reset, and the logic's own divider has an asynchronous reset.
     - The divider bench from every start state at each corner settles within 2.28 cycles (rows divider_start and divider_settling). The logic's reset test leaves 0 unknown outputs (row logic_reset).
   * - R8
     - moderate
     - With full scale equal to the cursor's weight, the best weights sit on the end stops.
     - The cursor is held at two thirds of full scale (code 21 of 31).
     - The model bench prints every trained code and the count at an end stop (project row trained_end_stops), met at every corner. The reference eye itself puts taps 0 and 2 at their stops, and the trained w0 and w2 end within one or two codes of them, so the eye search's last step can decide an end stop (design notes, Eye search at the end of the weights' range).
   * - R9
     - moderate
     - The CPU budget left out the faults' reruns and the model bench's own decks.
     - Faults aim at the short benches, never at the lane.
     - The logic fault reruns the logic bench alone. The README records the CI run's wall time and CPU-minutes.
   * - R10
     - moderate
     - A 6-bit trim of 3 mV reaches ±93 mV against ±115 mV for five sigma.
     - A 7-bit signed trim of at most 2 mV a step.
     - The slicer bench, 32 seeds a corner: raw sigma 32.1 to 34.0 mV, trim range ±106 to ±137.5 mV, offset after trim at most 1.75 mV. Row slicer_offset is met. The step reaches 2.23 mV at ff and the range is short of five sigma at ss (161 mV), though every seed trims. The 8-bit trim of R34 now reaches 6.7 sigma or more at every corner.
   * - R11
     - moderate
     - A self-synchronising PRBS7 checker passes an all-zero stream and counts each error three times.
     - A reference seeded once, then free-running, and a window with no transitions counts as an error.
     - Logic bench cases ``all_zero_stream_fails`` and ``one_flipped_bit_counts_once``. ``tests/test_measure.py`` covers the lane's compare.
   * - S1
     - serious
     - Mismatch offset builds up along the DC-coupled line and can saturate the later taps.
     - Each stage cancels its own offset with a slow loop into its cells' loads.
     - The line mismatch bench, three seeds at tt: in4 at most 1.12 mV and every tap input at most 6.23 mV (rows line_offset and tap_offset met). The line's gain under mismatch stays open, see R19.
   * - S2
     - serious
     - A constant I·R bias lets cell gain follow gm/I over temperature, and over 24 cells tap 4 loses most of its signal.
     - Each stage holds its gain with a replica chain and a gain loop.
     - The line bench at 0 and 100 °C at each corner: stage gains 0.953 to 0.998 (rows stage_gain_low and stage_gain_high met).
   * - S3
     - serious
     - The 2 GHz transfer from the deserialiser to the logic has no timing agreement, so hold can fail at one corner while every row passes.
     - ``des_1to4`` launches its nibbles on the falling edge of ck2g and the gearbox captures on the rising edge.
     - The deserialiser bench prints the nibble delay after ck2g falls: 55.2 to 60.4 ps at ss and 30.8 to 33.0 ps at ff with the synchronous halves. The flow's constraints give the gearbox inputs 60.4 ps at most and 30.8 ps at least after ck2g falls, and the routed logic meets setup and hold at the slow and fast corners with a 5 % derate (datasheet, Logic layout).

Review after the first lane
---------------------------

The first transistor lane was read as a designer would read it at review: its netlists, the CI run's
pulse responses, eyes and pending list. These findings come from that run's own waveforms, worked
with numpy and a linear program.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - R12
     - serious
     - Least-squares weights at the widest instant give 7.7 mV at tt and 5.0 mV at ss, while a linear
       program over the same pulse responses allows 29.8 and 23.2 mV.
     - The model's reference weights maximise the inner eye at the instant, and the trained codes
       must reach 0.8 of that eye.
     - The model bench prints the trained eye over the reference eye (project row trained_eye_ratio, at least 0.8): 0.948, 0.936 and 0.966 at tt, ss and ff.
   * - R13
     - serious
     - Full-scale gain from pad to summer is 0.153 at ss (a quarter from the termination, 0.61 from
       the tap), so even the best weights give 23 mV at ss.
     - At least 0.42 from pad to summer at ss, aimed at 0.54, with a gain budget in the datasheet.
     - Open. The summer bench gives a full-scale gain from pad to summer of 0.166, 0.140 and 0.172 at tt, ss and ff (stretch row pad_gain_ss), and eye_height_ss and model_eye_height_ss stay pending. The datasheet's gain budget lists each stage.
   * - R14
     - serious
     - At ss the lane got 53 errors in 127 bits behind an open eye: a small decision reaches the
       slicer output about 35 ps after the clock, and the shift register sampled about 28 ps after it.
     - The shift register takes each decision from the held output latch, half a cycle later.
     - Fixed. The deserialiser bench decides a 2 mV input at every corner with no errors (row des_pattern), and the lane's prbs_errors is 0 at ss.
   * - R15
     - serious
     - The DC-coupled line of 24 cells builds up mismatch offset: in4 311 mV off and a line gain of
       0.0025 on the worst of three seeds.
     - Each delay stage cancels its own offset.
     - The line mismatch bench puts in4 at most 1.12 mV off on three seeds (row line_offset met). The line's gain under mismatch stays open, see R19.
   * - R16
     - serious
     - CI took 33 minutes on 8 cores before the logic and its bench existed, about 250 CPU-minutes,
       which a machine with 2 cores cannot finish within 120 minutes.
     - The whole of CI costs at most 150 CPU-minutes: shorter decks, never fewer corners, seeds or
       rows.
     - Not met since the logic's flow joined CI. The clean-clone CI run of commit ceb9ef4 took 64.8 minutes on 8 cores and 210.4 CPU-minutes in all (README), of which the flow bench took 70.3 in its steps (56.7 in the detailed router) and the three lane benches 36 with the model's block decks, against 264.8, 86.8 and about 65 in the run of commit a07d2fe. Its planted layout fault now stops before placement in about 3 CPU-minutes, against 62 in the run of commit 401dc9e. Before the flow, the run of commit 9386083 took 22.4 minutes and 100.8 CPU-minutes. The detailed router sets the flow's time (design notes, Detailed routing time), and the row stands in ``signoff/pending``.
   * - R17
     - serious
     - Sign-sign LMS with a median level settles on zero-forcing weights, at best 0.42 of the best
       eye in a numpy stand-in of the lane, and walks away from the best codes.
     - LMS gives the starting codes, and an eye-opening search on the lowest +1 level refines them.
     - The logic runs LMS and then the eye-opening search. Logic bench case ``start_at_best_codes`` keeps 0.971 of the best codes' eye, and trained_eye_ratio is met at every corner.
   * - R18
     - serious
     - The summer's output conductance bounds the full-scale tap gain near 0.8 at ss at any
       current, and a larger termination ratio compresses the quads and the line.
     - Budget output conductance and large-signal range together. The line bench prints its
       compression at the pad's full swing.
     - Open. Gain times pole is about 8 GHz at ss for any sizing of the plain summer, and five cascoded summers reached a tap gain of 0.66 at most (design notes). The line bench prints the compression from pad to in4 at ±200 mV on the pads, at most 2.19 dB (at 0 °C).
   * - R19
     - serious
     - The delay stage's gain loop compares a 14 mV reference with a six-cell replica whose own
       mismatch is about 38 mV sigma, so at one sigma it sits at a rail.
     - A gain loop insensitive to its own mismatch.
     - Open. The gain loop still rails under its own mismatch, so line_gain_mismatch is 0.0002 on the worst seed after three recorded attempts (design notes). A stage gain trim or a chopped reference needs a new port.
   * - R20
     - moderate
     - A stage trim set by watching a tap at full scale nulls the quad's offset too, so in4 ends
       near minus the quad's offset.
     - Read the line's offset where it matters, or trim each stage from its own comparator.
     - Does not arise. Each stage cancels its offset with its own loop, never through a tap, and the line mismatch bench reads the offset at every tap input (project row tap_offset, 6.23 mV).

Review of the change
--------------------

The change that answers R12 to R20 (a cascoded summer with the bleeders at the summing node, a
termination ratio raised only if the line stays linear, a per-stage offset loop, a gain loop on
averaged replicas, and the slicer, deserialiser and logic fixes) was given to one fresh reviewer
with the specification and the plan. It was worked by reading and arithmetic with small numpy
scripts, with no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - C-R1
     - serious
     - A one-cell replica biases a stage of four to six cells, so its gain error grows about N times.
       At 8 % a stage the line gain is 0.90 ± 14.5 % and falls under 0.8 on a quarter of seeds.
     - Replicate a whole stage or give each cell its own loop, and take the gain from the
       difference of the outputs at ±Vref so that offsets cancel. Aim at 2 % a stage.
     - Open, with R19. A difference at ±Vref cancels offsets only if the same devices carry both in turn, which needs a clock.
   * - C-R2
     - serious
     - If the lane started from an operating point with the first bit on the pad, the first stage's
       offset loop would store it for the whole run.
     - The transmitter starts at zero differential, with its first edge after the start.
     - Holds without a change. The lane's transmitter starts at zero differential and steps to the first bit after the start, and the pads sit behind the board's 100 nF coupling capacitors. The lane does not check the pads' differential at the operating point.
   * - C-R3
     - moderate
     - A cascode at 0.37 mA and 0.08 V does not shield the summer from the bleeders and quads: 0.59
       of the tap current reaches the load.
     - Budget the current division, cut the summing node's conductance or regulate the cascode.
     - Confirmed by the cascode attempts (design notes, Cascoded summer). The cascode was not adopted.
   * - C-R4
     - moderate
     - The quad's 1 dB range in weak inversion scales with absolute temperature, so ±50 mV at 100 °C
       is ±37 mV at 0 °C.
     - Size the quad's inversion level at 0 °C.
     - Done. ``benches/tap_transfer.sp`` runs at 0 and 100 °C over ±27.5 and ±55 mV, worst 0.50 dB at 0 °C.
   * - C-R5
     - moderate
     - An RC followed by one transconductor gives the offset loop a DC gain of about 9 at most, and
       raises its high-pass corner by the same factor.
     - An integrating error amplifier ahead of a small injector, with the closed-loop corner under
       1 MHz.
     - Done. A two-stage integrating error amplifier gives a DC loop gain of 12 to 31 with the closed loop's corner under 1 MHz (line bench).
   * - C-R6
     - minor
     - With the quad held within 1 dB of linear, the pad-to-summer gain does not depend on the
       termination's ratio, so a larger ratio only adds line power.
     - Keep the ratio. Gain comes from the steered current, the load and the inversion level.
     - Taken. The ratio stays a quarter, and the line already compresses by up to 2.19 dB at ±200 mV on the pads.

Review at the third landing
---------------------------

The slice with its logic, flow and doubled-wire-load margins was read again at the third landing:
its netlists, benches and logic, and the clean-clone CI run of commit 51f5c42. Most of what it found
is still to be built, and those findings are listed here as open.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - R21
     - serious
     - The slicer bench bisects the trimmed trip point within ±8 mV, so it prints at most 7.75 mV and
       cannot fail, and it reads offsets at a 0.53 V common mode where the summer sits at 0.477 V at ss.
     - A search window at least three times the limit, a bracket at the window's edge fails, seeds
       counted from results, and the common mode from the summer's own operating point.
     - Done at commit b3b52ec. The slicer bench bisects the trimmed trip point within ±24 mV to
       0.19 mV at the summer's operating-point common mode (0.518, 0.485 and 0.546 V), and a seed
       at the window's edge is not counted and holds the offset at 24 mV or more. ``signoff sim
       signoff/pufir.toml slicer`` at tt, ss and ff gives 1.22, 1.22 and 1.59 mV over 32 seeds.
       ``tests/test_slicer_bench.py`` fails a trip point outside the window.
   * - R22
     - serious
     - The 50 mV eye at ss was called out of reach from equal tails and a junction estimate that gives
       every fin its own drain.
     - Tails sized to the weights, shared diffusions, a cross-coupled pair at most 0.6 of the summer's
       conductance, and the termination at 0.30 to 0.33.
     - Open. eye_height_ss and model_eye_height_ss stand in ``signoff/pending``. The route's own
       review (V1 to V7 below) finds that gain-bandwidth holds it to 0.28 to 0.31 from pad to summer
       at ss with a 12 GHz pole, short of the 0.42 that the row needs.
   * - R23
     - serious
     - The weight-transfer deck drives tap 1 from E sources with no source impedance.
     - Drive each tap through a real stage behind the termination.
     - Done at commit 2bdb213. The deck drives the pads from 50 Ω a side and reaches tap k through
       the termination and k stages, each offset loop held at its zero-input state and the other
       taps at their nodes' common mode. model_agreement on the lane bench goes from 0.74, 0.89 and
       4.86 % to 0.68, 1.54 and 0.36 % at tt, ss and ff, and every row that held still holds. The
       trained codes moved, and with them the ss eye, from 21.2 to 20.2 mV. The model still applies
       the cursor tap's table to every tap, and tap 0's differs by up to 0.030 of full scale at ss
       (design notes, Weight transfer from an ideal source).
   * - R24
     - serious
     - The line mismatch bench runs at tt only, so the offset loops never meet the supply and
       temperature ends under mismatch.
     - Run it at tt, ss and ff.
     - Done. The bench runs at tt, ss and ff (``signoff sim signoff/pufir.toml line_mismatch
       --corner tt``, then ss and ff, commit 484df04). in4 is 1.12, 2.75 and 1.02 mV off and the
       worst tap input 6.22, 10.45 and 5.15 mV, so line_offset and tap_offset are met at every
       corner. line_gain_mismatch stays in ``signoff/pending``. The gain loops that oscillated at ff
       are stable at every corner and seed since commit 47220b6, and the project's row line_ripple
       holds them (design notes, Gain loop crossover against the chain's lag).
   * - R25
     - serious
     - No loop holds the line's gain under mismatch, because each cell's own tail instances move its
       gain by 2 to 10 %.
     - One loop for process and temperature, and a gain trim for each stage set by the sequencer.
     - Open. line_gain_mismatch stands in ``signoff/pending``.
   * - R26
     - serious
     - A subset vote compares the search's candidates on different PRBS7 positions, a leak counted in
       words pulls the weights toward zero, and the layout fault reruns the whole flow.
     - The taps vote on a subset whose offset rotates word by word, the search keeps its 32-bit counts,
       the leak counts updates, and the layout fault fails before detailed routing.
     - Done in the logic and the flow bench. The taps vote on eight bits a word, at an offset that
       reaches all 127 PRBS7 positions in any 20 words, and the level still votes on whole words. The
       stock flow's synthesis gives 9,060 cells against 14,697. The logic bench's cases, trained_eye_ratio
       and the planted floorplan fault (flow_floorplan_density) cover it. CI's CPU time is still over
       its budget, because the detailed router's time did not fall with the cells (design notes,
       Detailed routing time).
   * - R27
     - serious
     - A fixed 40 ps retiming margin in the deserialiser cannot hold at ss with the wire loads doubled
       and at ff with them nominal.
     - A margin scaled by the flop's own clock-to-output, or the trailing half's select a cycle earlier.
     - Open. wire_loads_des_ss stands in ``signoff/pending``.
   * - R28
     - moderate
     - The transmitter's 800 mVppd is read open circuit, and the field often reads it into a matched
       load, which doubles the swing on the pads.
     - Keep the locked reading and report the lane's input swing range.
     - Open.
   * - R29
     - moderate
     - The tap's tail keeps 0.1 V at ss only with the weight DAC at midscale, and the summer bench reads
       headroom with every DAC at full scale.
     - Print the tail's headroom at midscale at ss.
     - Done at commit 0ad3fbc. The summer bench prints the lowest tail of the five taps with every
       weight DAC at midscale (head_tail_mid_v), and the project row tap_tail_headroom holds it to
       0.08 V at every corner: 0.136, 0.113 and 0.160 V at tt, ss and ff, and 0.106 V at ss and
       0 °C. The lower pair at full scale of either sign (V7) is not printed yet.
   * - R30
     - moderate
     - The delay line's trim capacitors tie the NMOS body to the trim bit, which a bulk FinFET cannot do.
     - Body at vss, and the trim table made again.
     - Done at commit d330907. The trim capacitors keep source and drain on the inverted trim bit
       with the body at vss, and the table made again (``make trim-table``) moves every code by at
       most 0.013 ps, with the same codes chosen (5, 3 and 6). ``signoff sim signoff/pufir.toml delay`` and ``line`` at
       tt, ss and ff give tap_delay 31.55, 30.83 and 31.41 ps, stage_loss 1.84, 1.99 and 1.67 dB and
       stage gains 0.978 to 0.984, 0.953 to 0.980 and 0.988 to 0.998, as before (design notes,
       Trim capacitors' body on the trim bit).

Review of the summer gain route
-------------------------------

The route that answers R22 (the termination ratio raised toward 0.30 to 0.33, tap tails sized to
their weights, junction areas as drawn with shared diffusions, and a cross-coupled pair across the
summer that cancels at most 0.6 of its conductance) was given to one fresh reviewer with the
specification and the plan, before any circuit work. The reviewer worked it by hand arithmetic and
small ngspice decks of generic stand-in circuits on the kit's models (an ideal common-mode loop and
ideal current sinks), not on the slice's netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - V1
     - serious
     - The cross-coupled pair on a fixed tail latches at ff and 0 °C. Its gm per ampere there is 1.43
       to 1.66 times that at ss and 100 °C, and the bleeders' output conductance falls from 1.39 to
       0.62 mS, so a pair sized for 0.45 of the summer's conductance at ss and 100 °C reaches 0.75 at
       tt and 1.06 at ff, 0.735 V, 0 °C in a stand-in summer, whose forced differential current then
       falls with voltage. Near such a ratio the summer's offset also grows by 1/(1 − ratio), past
       the summer trim's range.
     - Bias the pair's tail from a replica that holds its conductance ratio over corner and
       temperature, or size it for the ff, 0 °C end (about 0.26 at ss, 100 °C, for a gain boost of
       1.35 instead of 1.85).
     - Open. The summer bench is to print the ratio at every corner at 0 and 100 °C and on the
       mismatch seeds, and a forced differential sweep whose current must rise monotonically.
   * - V2
     - serious
     - The worked numbers break the tap's gain-bandwidth product gm/(2πC), which a negative
       conductance cannot raise. Today's 0.66 at 8.6 GHz on 35.4 fF means 1.26 mS of full-scale gm,
       and 1.33 at 12 GHz on 18 fF needs 1.80 mS, while the tails shrink. At 18 fF and a 12 GHz pole
       the tap gain is at most 0.93 (unit tail) and 0.70 (cursor), and pad to summer 0.28 to 0.31
       at a ratio of 0.30 to 0.33, against the 0.42 that the 50 mV eye at ss needs.
     - Budget the gain from gm/(2πC) with the pole held at 12 GHz. More gain needs more tap gm or
       less capacitance; the pair only lets the summer's resistance reach 1/(2π · 12 GHz · C). If
       that stays short of 0.42, the row is out of reach on this route.
     - Open. The summer and tap benches are to print low-frequency tap gain, pole and capacitance
       together, the product within 10 % of gm/(2πC).
   * - V3
     - serious
     - The cursor held at two thirds of a 0.75 tail is 0.50 of today's tail, against 0.677 now, and
       the trained eye scales with it, so the trained eye falls to about 0.72 of the best eye, under
       the 0.8 that trained_eye_ratio holds. Keeping the cursor's current instead leaves taps 0 and 2
       3 and 6 % to spare on their tails, not 20 %.
     - Hold the cursor at the current the budget assumes (a unit tail at code 21), size taps 0 and 2
       to about 1.16 and 1.13 of today's tail, and state the eye budget per unit of cursor gain.
     - Partly met (commit 39f1e58). The cursor keeps its tail at code 21, tap 0 has 1.3 of it, tap 2
       the unit and taps 3 and 4 0.6 and 0.44. trained_eye_ratio is 0.939, 0.918 and 0.967 at tt,
       ss and ff, and taps 3 and 4 train within 0.83 of full scale, but taps 0 and 2 still train at 24
       to 30 of 31, because the eye grows with them at every size that trained (design notes, Tap
       tails by weight).
   * - V4
     - minor
     - The low end of the worked range misses the plan's own bound: 1.33 × 0.30 gives 0.40, under
       0.42.
     - Take the ratio's lower end from 0.42 over the tap gain.
     - Open. The model eye at ss at the lowest ratio taken.
   * - V5
     - moderate
     - The 1 dB test is applied to each delay cell alone, but in4 sits 16 to 24 cells after in0 and
       compression accumulates along the line. A stand-in slvt pair that just meets 1 dB at ±66 mV
       (ratio 0.33) leaves in4 6.7 dB compressed after 16 cells. The test amplitude of 1.1 × ±50 mV is
       also below the ±60 to ±66 mV that the line carries at 0.30 to 0.33.
     - Hold the large-signal gain from in0 to in4 within 1 dB of its small-signal gain at 1.1 × the
       ratio × ±200 mV, and drive tap k through k stages in the weight-transfer deck.
     - Open. The line bench now steps the pads by 1.1 × ±200 mV and reads the compression from in0
       to in4. With the quarter it is 0.78 dB at ss, 100 °C and 2.90 dB at ff, 0 °C, and from a
       ratio of 0.30 on it exceeds 1 dB at ss, 100 °C too (commit 9241a20), so the ratio stays a
       quarter. At 0.33 the lane's PRBS7 eye agrees with the model within 2 % at ss and ff, but with
       the taps sized by weight and the weight transfer driven through the stages (commit 8f106dd)
       0.30 and 0.33 train the second tap to its end stop at ss (design notes, Termination ratio
       against the line's range). The quarter still misses the test at ff, 0 °C.
   * - V6
     - moderate
     - The summer with the pair compresses by 1.0 and 2.2 dB at 100 and 150 mV differential at ss and
       100 °C, and 2.4 and 4.8 dB at ff and 0 °C, where the pair's ratio is higher. The swing depends
       on all five taps at once, which the one-tap decks never drive, so the linear model misses it.
     - A summer linearity limit of 1 dB at the largest PRBS7 swing, and pulse responses taken with
       every tap at its trained code, or the summer's V(I) in the model.
     - Open. The summer bench with a forced-current sweep at ss, 100 °C and ff, 0 °C.
   * - V7
     - moderate
     - The tail's headroom printed at ss and midscale misses the worst cases. The tail node is 81 mV at
       ss and 100 °C but 76 mV at ss and 0 °C, and at full-scale steering the lower pair's drain-source
       voltage is 66 mV below its midscale value. Taps 0 and 2 train near full scale.
     - Print the tail's headroom at midscale and the lower pair's at full scale of either sign, at
       0 and 100 °C, and raise the DAC's midscale or widen the lower pair until 0.08 V holds at ss and
       0 °C.
     - Open. The summer or tap bench at ss, 0 and 100 °C, codes 0 and ±31.

Two cases were worked without a fault. The return loss stays near 11 dB at 8 GHz whatever the
ratio, because the line's load reaches the pad scaled by the square of the ratio. The stand-in quads
stay within 1 dB at ±66 mV at every corner.

Review at the fourth landing
----------------------------

The slice at commit 63c8fe5 was read again at the fourth landing, with the clean-clone CI run of
that commit. Its findings are listed here as they are answered. The changes that answer them had
a fresh review of their own (W1 to W7), whose findings are listed beside the ones they touch.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - R34
     - serious
     - The slicer trim reaches ±119 mV at ss against a raw offset sigma of 31.7 mV, 3.75 sigma, so
       about 2.5e-4 of slicers cannot be trimmed. The raw sigma leaves out the seeds at the window's
       edge, so it reads low.
     - An eighth code bit, a sign and 7-bit magnitude at the same step. The DAC's seventh bit shares
       the full-scale swing of the six, and the trim pair has 6 fins instead of 3, so the step is
       1.93 mV at ss and the reach ±244 mV.
     - Row slicer_trim_reach (project row, reach over raw sigma at least 5) is met: 6.87, 6.72 and
       7.18 at tt, ss and ff, with raw sigmas of 38.2, 36.3 and 39.6 mV over every seed and
       slicer_offset at 1.03, 0.84 and 1.22 mV (slicer bench, commit 4bd2580). The carry from 63 to
       64 is monotonic at every corner (slicer_func). The logic's trim registers and outputs carry
       the eight bits from commit 5c10e21.
   * - W6
     - moderate
     - Counting the seeds at the window's edge at the edge still reads sigma low (a sigma of 40 mV
       read in windows of ±60, 80 and 100 mV gives 35.1, 38.1 and 39.3 mV). A 5-sigma seed at ss
       needs 93 steps, and an offset-calibration time-out sized for 63 steps fires before the end
       stop, so status names a time-out.
     - The raw window covers at least ±250 mV at ss, and a seed at its edge fails. The calibration's
       time-out covers 127 steps, with logic-bench cases at 210 mV (must pass) and 230 mV (must end
       at the end stop).
     - The slicer bench's part is met: the raw window covers ±320 mV at every corner and a seed at
       its edge fails the bench (short tests in ``tests/test_slicer_bench.py``), and the worst raw
       offset is 97.5 mV. The calibration's time-out is 4,096 words (four slicers in turn, 127 steps
       of six words), and the logic-bench cases at 210 mV and −230 mV on a 1.7 mV step pass, the
       first trained and the second ended as failed:cal_slicers:end_stop (commit ba234fb).
   * - R39
     - moderate
     - The lane's and the model's block decks run on a netlist whose parallel units are merged into
       single devices, compared with the unmerged netlist at tt only.
     - Show that the pulse responses of both netlists agree within 0.5 % at ss and ff too, in a run
       that can be repeated.
     - Done at commit c461b28. ``make merged-check CORNER=ss`` (``python3 -m pufir.merged_check``)
       runs the five taps' pulse decks on the netlist that signoff composes and on its merged copy,
       and fails beyond 0.5 %. The worst difference over a whole response is 0.0007, 0.0008 and
       0.0066 % of the tap's peak at tt, ss and ff, on the schematic (design notes, Parallel units
       in nominal decks). ``tests/test_merged_check.py`` tests the comparison.
   * - R40
     - minor
     - The datasheet gives three different figures for the line's compression, from different runs
       and temperatures.
     - One run, with its temperature stated.
     - Done. The blocks table gives the compression at 0 and 100 °C at each corner from one run of
       ``signoff sim signoff/pufir.toml line`` at tt, ss and ff on commit 63c8fe5 (2.48, 1.96 and
       2.90 dB at 0 °C, 1.13, 0.78 and 1.44 dB at 100 °C, 2.04 dB at tt and 25 °C), and the gain
       budget refers to it.
   * - R31
     - serious
     - A run-wide store of deck results let the model bench copy the lane bench's seven block decks at
       each corner, and let fault runs read and write the main run's store.
     - The store and its plumbing are deleted. Every bench simulates the decks it reads in its own
       folder, and a fault run reads nothing of the main run.
     - Met at commit 85eac6a. No ``*.py`` file names the store, and the model bench at tt simulates
       its own seven decks (121 CPU-seconds at commit b5d112f). The CI run named in the README gives
       the whole cost with every bench simulating its own decks.
   * - R32
     - serious
     - The tap bench drove the tap at vdd − 0.08 V, 0.585 V at ss, where the line sits at 0.521 V.
     - The tap bench takes its input level from a real delay stage behind the termination, read in
       its first operating point.
     - Met at commit 13bbd9d. The level is 0.612, 0.522 and 0.662 V at tt, ss and ff, and
       tap_cin_change and tap_cout_change stay at the solver's resolution (0.0009 to 0.002 %).
       quad_fins is still caught (4.50 % at tt on a patched copy of commit 4e07ca4).
   * - R33
     - serious
     - line_ripple's 300 ps window cannot see loops that cross over at 1.2 to 687 MHz, and the pad
       step never disturbs the replica, so a ringing loop would pass.
     - Each stage's gain loop is opened at vctl in an AC run of its own on the line mismatch bench,
       without mismatch and on each seed, and its phase margin is held by gain_loop_phase_margin
       (at least 45°). line_ripple's text says what its window sees.
     - Met at commit 4e07ca4: worst margins of 82.3°, 90.4° and 65.2° at tt, ss and ff over the
       loops that cross over. The loops at a rail are counted by gain_loops_railed (see W7).
   * - W7
     - moderate
     - A phase-margin row can pass with every mismatch seed at a rail, where a loop has no crossover.
     - A loop at a rail is counted by a row of its own, and a loop away from its rails with no
       crossover leaves gain_loop_phase_margin without a figure.
     - Open. gain_loops_railed counts 4, 9 and 4 of 16 loops at tt, ss and ff, every one on a
       mismatch seed, for the cause of line_gain_mismatch, and stands in ``signoff/pending``.
   * - R35
     - moderate
     - The tap and tap_transfer benches counted a step as valid whatever its measurement gave.
     - A step counts only when each of its figures exists and is finite, and the benches print no
       figure otherwise.
     - Met at commit 13bbd9d, with short tests in ``tests/test_tap_benches.py`` that give the decks a
       step outside the sweep and a failing operating point, which must leave the rows without a
       figure.
   * - R36
     - moderate
     - The line mismatch deck loaded the taps with 1 kΩ to vdd, which put every quad in triode.
     - The deck loads the taps with ``ffe_load`` and four slicers, as the summer bench does.
     - Met at commit 326ee16. The summer nodes sit at 0.521 V against 0.114 V, and line_offset,
       tap_offset and line_ripple move by less than a tenth of their last digit.
   * - R37
     - moderate
     - The layout fault is caught by the project's own floorplan-density figure, so the post-route
       rows carry no planted fault.
     - Said plainly in ``signoff/pending`` (flow_post_route_fault), where the density stop is named
       as the project's own gate.
     - ``signoff/pending``.
   * - R38
     - moderate
     - A level write decided as a level phase ends lands after ``train_seq`` captures the level, and
       the search's step from 63 wraps the threshold to −64.
     - A level phase ends with no write in flight and no adaptation write outside a phase that
       adapts. The search's step stops at 63, and a push against the far end stop counts as a
       reversal, so a level out of reach ends its phase there.
     - Met on the logic bench at commit f4c9945 (level_at_its_end_stop, watched every word).
   * - W1
     - serious
     - With no LMS at all the logic is 4,542 cells, so cutting LMS alone leaves the router near 32
       CPU-minutes and CI over 150. The logic must reach about 2,300 to 2,800 cells.
     - Set a cell target for the whole logic and cut the non-LMS logic too.
     - Open. The whole logic is 9,461 cells at commit f4c9945, against 9,060 before.
       ``lms_adapt`` with ``eye_search`` falls from 4,499 to 2,260 cells at commit dbd4d2f (module
       alone as the top). With the cuts outside the LMS engine and the 8-bit slicer trims joined,
       the flow bench synthesises 6,271 cells and its detailed router takes 24.7 CPU-minutes
       (commit a1f2b2f), still above the target.
   * - W2
     - serious
     - A four-word service cycle is 128 bits, 1 mod 127, so each tap's window slides one bit a turn
       and its votes lock to the pattern.
     - A five-word cycle with one idle word for four taps (160 bits, 33 mod 127), or three words
       for three taps (96 bits).
     - Met in ``lms_adapt`` at commit f4c9945 and kept with the eight-bit votes of commit dbd4d2f,
       whose consecutive turns never overlap. The turn order and the coverage are tested in
       ``tests/test_logic.py``.
   * - W3
     - serious
     - A vote sum cleared at each change of tap freezes the half-UI taps at decimations of 16 and
       more, and their leak with them.
     - A running vote sum for each served tap.
     - Met at commit f4c9945 (four 9-bit sums and four update counts), kept at commit dbd4d2f with
       3-bit update counts.
   * - W4
     - minor
     - A five-fold time-out is not derived, since each tap's vote rate is nearly unchanged.
     - Set each time-out from the LSB distance and the words per LSB, and log the measured words
       per LSB.
     - Met. The derivation from the measured 9.4 to 18.4 words per LSB of w2 at votes of 2^2
       (commit d0714cb) is beside the reset values and in the datasheet, LMS_WORDS and TIMEOUT_LMS
       stay at 2,048 and 4,096, and the logic bench prints the words per LSB.
   * - W5
     - minor
     - A pre-cursor regressor needs bits of the next word.
     - Vote one word late, with two bits on each side.
     - Met at commit f4c9945. From commit dbd4d2f the vote takes bits 12 to 19 of the word, so both
       regressors lie inside the word and no word is held, tested against a reference in
       ``tests/test_logic.py``.
   * - R41
     - serious
     - The plan's summer pole of at least 12 GHz holds the eye down. On the ss pulse responses an
       8 GHz pole at the summer's gain-bandwidth gives a best eye of 41.4 mV against 28.8, and the
       taps' ranges bind too.
     - The pole chosen by the trained eye at ss, junctions as drawn, and tap sizes by their end stops.
     - Met on the route of the second summer-gain change (findings X1 to X12 below): junctions as
       drawn, a cross-coupled pair, and tap sizes by the reference eye. The lane's eye at ss is
       50.5 mV and the model's 51.2 mV, with no trained code at an end stop at any corner (lane
       benches on commit 508f8a2 and the CI run named in the README).
   * - R42
     - moderate
     - The datasheet left out three conditions of its figures: iref as 20 µA/rscale, edge times
       from 0 to 100 %, and CURSOR and TRIM_RATIO written before training.
     - Stated in the datasheet.
     - Met, documents only.

Review of the second summer-gain change
---------------------------------------

The change that answers R41 (junction areas as drawn on every device, the summer judged by its
gain-bandwidth, its pole chosen by the trained eye at ss and lowered by weaker bleeders or a
cross-coupled pair, and tap sizes moved toward the taps whose reference weights sit at full scale)
was given to one fresh reviewer with the specification and the plan, before any circuit work. The
reviewer worked by hand arithmetic and small ngspice decks of stand-in circuits on the kit's models,
not on the slice's netlists, so every figure in the failing cases below is a stand-in figure.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - X1
     - serious
     - The trained eye scales with the summer's gain-bandwidth at a given pole. The proposed pair
       (10.9 GHz at a 10 GHz pole) gives about 42 mV at ss and weaker bleeders about 34 mV. For
       50 mV the summer needs at least 14.3, 13.1, 11.4 or 10.2 GHz at poles of 12, 10, 8 or 6 GHz.
     - Set the gain-bandwidth budget first (at least 13 GHz at ss for a 10 GHz pole) on the redrawn
       netlist, keep 12-fin bleeders and a small pair.
     - Answered differently. The 12-fin bleeders are kept and the pair is small, and the taps'
       tails were moved by the reference eye with the sizes as variables, which raised the eye more
       than the pole did. The summer's gain-bandwidth for a tap of 90 tail fins is 13.0 GHz at ss
       (23.7 fF and a 16.4 GHz pole), and the lane's eye at ss is 50.5 mV against 50 (summer and lane
       benches, commit 508f8a2 and the CI run named in the README). The 62 mV aim is not reached.
   * - X2
     - serious
     - A pair on a fixed tail has a ratio 1.41 times higher at 0 °C than at 100 °C, and a tail
       mirrored from one device pair moves by about 28 % for one sigma, so a 2-sigma seed nears 0.85.
     - Tail and reference from unit instances, a tail current that rises with temperature, and
       0.45 to 0.5 at ss and 100 °C so that the worst corner on a 3-sigma seed stays under 0.6.
     - Partly met. The tails are 18 unit devices a side and the pair four units a device, from one
       mirror with 130 ohm between the pair's sources. The ratio, read with the pair's gates free and
       held at their operating point, is at most 0.58, 0.54 and 0.53 over 30 seeds at 0 and 100 °C at
       ss, tt and ff (summer_mismatch, row summer_cc_ratio_seeds). A tail rising with temperature was
       tried and dropped (design notes, Pair tail rising with temperature), so the ratio at ss and
       100 °C is 0.39, not 0.45.
   * - X3
     - serious
     - The pair compresses the summer by 1 dB at about 60 mV differential at the cold corners, and
       the linear model built from one-tap responses cannot see a compression of the sum.
     - A resistor between the pair's two sources, and the compression swept at 0 and 100 °C at ss
       and ff.
     - Open. 130 ohm between the pair's sources. summer_compression misses (2.7, 4.1 and 4.4 dB at
       ss, tt and ff at 1.1 times every tap's full-scale swing in phase) and stands in
       ``signoff/pending``; the lane's PRBS7 eye agrees with the linear model within 1.2 to 3.7 %.
   * - X4
     - moderate
     - A gain-bandwidth row of 9.1 GHz on the cursor's gain would pass a summer that gives 40 mV,
       and moves when fins leave the cursor.
     - Hold the summer to its capacitance a side (transresistance times pole), and say that
       summer_pole is retired.
     - Met. summer_gbw_ss gives the product for a tap of 90 tail fins (the cursor's gain scaled by
       90 over its tail), so moving fins between taps leaves it alone, and the bench prints the
       capacitance and resistance a side. summer_pole is retired, because the plan's 12 GHz was a
       budget and the pole is chosen by the eye.
   * - X5
     - moderate
     - The summer's offset current grows with the pair and stronger bleeders, from about 18 to
       44 µA sigma at ss and 0 °C, past the trim's reach.
     - Size the summer trim for 5 sigma of the new offset current at the coldest corner.
     - Open. The trim sources have twice the fins, and the quads and the pair are units, but the
       reach is 3.8 to 4.2 times the offset sigma over 30 seeds (row summer_trim_reach, in
       ``signoff/pending``, with the switch sizes that would reach 4.9 and what they cost).
   * - X6
     - moderate
     - The junction rule speeds the delay cells, perhaps past the trim's two spare codes, and unequal
       taps load the four stages unequally under one code.
     - Recentre the cell, equalise the line nodes' load with dummy fins, and make the trim table
       once after the tap sizes.
     - Met. The cell needed no recentring (28.8 ps at ss with the rule and the old table). Dummy gate
       fins beside taps 1, 3 and 4 (``tap_dummy``) left the four stages within 1.4 ps (``make
       stage-delays`` on commit 16b8ce0, tails of 192, 32 and 152 fins, not run again on the final
       tails), and the trim table was made again on the final taps (codes 5, 4 and 6 at tt, ss and ff).
   * - X7
     - moderate
     - The quad's drain-source voltage at the summer's lowest excursion and the bleeder's at its
       highest are not checked at the larger swing.
     - Add both at the largest PRBS7 swing.
     - Met as a print. The summer bench gives the quads' drain-source voltage at the low side and the
       bleeders' at the high side at the largest swing (0.05 and 0.11 V at ss), and both feed
       summer_compression.
   * - X8
     - moderate
     - Sizing taps by trial on transistors wastes runs, and a code just off its end stop leaves no
       room for dithering.
     - The reference program with the tails as variables at the same total current, at most 0.6 mW
       a tap, codes at most 28 of 31 at ss.
     - Met. ``make tap-sizes`` runs the program with the tails as variables, and training on the
       model with each tap's response scaled to its tail chose tails of 216, 16, 144, 8 and 8 fins at
       the same total current. The trained codes at ss are 30, 21, -25, -3 and 5 (no end stop at any
       corner). Tap 0 draws about 0.67 mW at tt, past the 0.6 mW the review suggested, which the
       program showed worth about 4 % of eye.
   * - X9
     - minor
     - The junction rule does not fix the number of fingers, and odd fin counts cannot split evenly.
     - Fix fins per finger, and check every instance against the rule with a tested netlist check.
     - Met. A device of F fins is drawn as 2·ceil(F/16) fingers of at most eight fins (one finger
       for a one-fin device), fingers differing by one fin where F does not divide. A switch between
       the two sides of a differential node may be one finger, with equal diffusions (the slicer's
       equaliser). The rule is in ``pufir.junctions``, and ``tests/test_junctions.py`` checks every
       device of the slice and its benches against it.
   * - X10
     - moderate
     - The taps' own output conductance is about a third of the summer's conductance and costs no
       capacitance to lower.
     - Measure the tap's output conductance against the quad's drain-source voltage, and move
       headroom from the lower pair or tail if either has more than 0.08 V.
     - Measured, not changed. At ss the taps load each side with about 0.46 to 0.49 mS against the
       summer's 3.1 mS, so the lever is small, and the lower pair and tail keep only 0.045 to 0.07 V
       above their 0.08 V.
   * - X11
     - minor
     - Stronger bleeders move the common-mode loop, whose phase margin is not printed.
     - Print it, or keep the 12-fin bleeders.
     - Met by keeping the 12-fin bleeders. The common-mode loop's phase margin is not printed.
   * - X12
     - minor
     - The forced-current sweep cannot fail while the ratio stays under 0.6 at the operating point.
     - Sweep on the worst mismatch seed with the common-mode loop closed, with a supply-ramp start at
       ss and 0 °C on that seed.
     - Partly met. The summer_mismatch bench reads the ratio on every seed at 0 and 100 °C with the
       common-mode loop closed. The forced sweep runs on the nominal summer only, and no supply-ramp
       start was run.

Points worked and found holding: the bleeder figures, the gains (0.624 is the cursor's), the
termination at a quarter, the pair's tail headroom (0.25 to 0.31 V), no lasting latch below a ratio
of 1, about 30 fF of pad capacitance left before the return loss reaches 10 dB, so tap 0 may grow,
and the interdigitated quad's symmetry under a sign change.

Review of the real-die change
-----------------------------

The change that answers R25, R27 and R28 (a 4-bit gain trim on each delay stage set by
``train_seq`` from a comparator on the stage's own input and output before offset calibration, the
deserialiser's hold registers retimed from a replica of the shift flop, and the lane run from half to
twice the specified swing) was given to one fresh reviewer with the specification and the plan,
before any circuit work. The reviewer worked by numpy arithmetic and stand-in decks of a generic CML
cell and a 24-cell chain on the kit's models, not on the slice's netlists, so every figure below is a
stand-in figure. The slice keeps a termination ratio of a quarter, not the plan's 0.30 to 0.33
(design notes, Termination ratio against the line's range), so Y13's swings are a quarter smaller
on the slice. No circuit of this change is built yet, so every finding is open.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - Y1
     - serious
     - A StrongARM comparator's raw offset (tens of mV) is about 38 times one 3 % trim step on a 20
       mV step, and the stage output carries its own offset before offset calibration, so a one-bit
       decision cannot resolve a step.
     - Measure the gain as the difference of two flip points, a reference searched at each step sign,
       with an LSB of 0.3 mV or less.
     - Open.
   * - Y2
     - serious
     - Two comparator pairs weighing the output against 0.97 of the input carry a gm mismatch of
       several percent, a gain error that chopping does not remove.
     - One input pair for both quantities in turn, or each tap path's level read with the error
       slicer and threshold DAC.
     - Open.
   * - Y3
     - serious
     - The replica loop that rails on 4 to 9 of 16 loops is kept, with stage gains of 0.017 to 2.4,
       which no ±25 % trim brings back, and a common 1 % error in gm·R costs about 24 % of line gain
       over 24 cells.
     - Fix the bias first: an offset-free sensing loop, or one shared constant-gm bias with its
       resistor matched to the load and its devices in units.
     - Open. A constant-gm bias was tried on stand-in cells and drops 6 % a cell from 0 to 100 °C,
       78 % over the line (design notes, Constant-gm bias for the line), so the loops stay and the
       redrawn change trims each loop at its error combiner (Z1 to Z13 below).
   * - Y4
     - serious
     - One fin added to a 6-fin cell tail moves the cell gain about 5 %, so a trim on all six cells
       steps about 33 % of stage gain a bit.
     - Trim the 24-fin last cell alone (about 1.2 % a fin, 5 bits), or bias the trim units from their
       own mirror.
     - Open.
   * - Y5
     - serious
     - Gain measured before offset calibration is read with the cells off centre, and a running
       offset loop nulls the DC step, so every stage would go to its top code.
     - Offset calibration, then the gain trim with the offset loop frozen, then offset calibration
       again.
     - Open.
   * - Y6
     - moderate
     - A ±10 mV step a side at in0 behind about 13 ohm needs about 0.76 mA a side.
     - Inject stage 1's step after its first cell, or give it its own larger DAC.
     - Open.
   * - Y7
     - serious
     - A 24-cell chain costs about 1.5 CPU-seconds a simulated ns, so a few hundred ns of calibration
       on every seed and corner passes CI's budget.
     - Codes from DC operating points and short comparator transients, checked with one short line
       transient; the search itself tested on the logic bench.
     - Open.
   * - Y8
     - moderate
     - Tail mismatch alone leaves stage gains of 0.78 to 1.05, below the reach of ±25 % about 0.97.
     - A skewed range (about −10 % to +35 %) or 5 bits, with the tails in units first.
     - Open.
   * - Y9
     - moderate
     - Upward trim may have no authority at ss and 100 °C, where a stand-in cell's gain levelled off
       with its tail at 0.15 V.
     - Check the stage at ss, 100 °C, top code and vctl at its rail, with 0.08 V on the tail.
     - Open.
   * - Y10
     - moderate
     - A trim found at one temperature is used over 0 to 100 °C, and the mismatch error scales with
       gm/Id.
     - Calibrate at one end and run at the other on the bench.
     - Open.
   * - Y11
     - serious
     - Hold registers clocked from a replica flop's clock-to-output race the shift outputs by
       construction, and the trailing half's window is one 8 GHz cycle less the divider's delay, not
       a 2 GHz cycle.
     - A synchronous deserialiser: divider and hold registers on the delayed shift clock with a load
       enable from the divider's one-hot state, then a hand-off to ck2g.
     - Done in part. Each half of ``des_1to4`` now runs its divider, shift and hold registers on its
       own shift clock, with the load enable registered from the divider, and the nibble is handed to
       ck2g in the middle of its stability (design notes, Synchronous deserialiser halves). The
       deserialiser bench runs at tt, ss and ff with the wire loads as specified and doubled, and
       with ±2.5 ps of duty error at the doubled loads, with 0 errors. The three flop mismatch seeds
       are not run, because the bench already takes about 5 CPU-minutes a corner.
   * - Y12
     - moderate
     - 0 errors on 80 bits shows no margin.
     - A skew sweep that prints the setup and hold window.
     - Done in part. The bench sweeps the trailing half's clock against ck2g with the loads doubled
       and prints the passing window, 80, 78 and 64 ps at tt, ss and ff, held by des_window at 30 ps
       at least. At ss the early side is only 6 ps. ``make wire-loads`` on commit 21c412e (the
       deserialiser bench again on 8c4fcf1) finds no deserialiser or lane error at any corner with
       the loads doubled, and the lane's eye at ss at 49.8 mV (datasheet, Margins).
   * - Y13
     - moderate
     - The plan names a termination ratio of 0.30 to 0.33, so at 1× the swing in0 may already be past
       the line's 1 dB point, and at 2× it is ±120 to 132 mV.
     - Measure the 1 dB input level of the line and tap 0 before the five lane runs.
     - Partly done. ``make swing-range`` measures the 1 dB point of the line at 0.73, 1.18 and 0.63
       times the swing at tt, ss and ff (datasheet, Input swing range), so at 1× the line is already
       past 1 dB on the slice's ratio of a quarter. The linear range is open under Z4 and Z5.
   * - Y14
     - moderate
     - The line's trim cannot help at 2× the swing, because in0 carries it ahead of any trim, and a
       ratio of an eighth costs about 8 dB where 6 dB is enough. About 29 fF of pad capacitance is
       left before the return loss reaches 10 dB.
     - A switchable termination ratio of about half the present one, its switch within the 29 fF.
     - Partly done. On the slice's netlist 106 fF (tt) and 83 fF (ss) can be added at the pad a side
       before the return loss reaches 10 dB, not 29 fF. A tap select at in0 sized for its
       on-resistance adds about 180 fF there and leaves 12.51 dB at ss (datasheet, Input swing
       range). Not built.
   * - Y15
     - moderate
     - The lane takes its codes from the logic trained on the model, which has no gain against code
       for the stages.
     - Give the model each stage's gain against code, and a logic-bench case that ends at the gain
       trim's end stop.
     - Open.
   * - Y16
     - minor
     - Idle comparators kick back onto the line nodes at every word-clock edge and load them.
     - Gate their clock off outside calibration, and load the delay bench with them.
     - Open.
   * - Y17
     - minor
     - Tails split into unit devices average mismatch only because the bench applies it per
       transistor.
     - Say so beside the line gain row and record one run with the tails unsplit.
     - Open.

Points worked and found holding: 400 mVppd on the pads from the bench transmitter, ±2.5 ps of duty
error as 2 % of the 8 GHz period, a stage target of 0.97 giving 0.885 over four stages, the injector
current behind the last cells of stages 2 to 4 (about 19 µA a side), and a few hundred cells of
logic for the trim search.

Review of the redrawn line-gain change
--------------------------------------

After Y1 to Y17 the line-gain part was drawn again and given to a second fresh reviewer with the
specification and the plan. The redrawn change keeps each stage's replica loop for process and
temperature, adds a 10-bit code at the loop's error combiner (errx and erry) as the stage's gain
trim, splits the main tails into units, and sets the code by a comparator on the stage's own input
and output with the far end idle. It carried four measurements on the slice's netlist: the row's own
±50 mV step compresses the line to 0.767, 0.797 and 0.714 at tt, ss and ff with no mismatch; a
constant-gm bias loses 6 % a cell over temperature; with the loops' own offset removed the main
cells still leave the line at 0.81 to 1.06 (0.83 to 0.90 with unit tails); and a current at the
error combiner moves the stage gain by about 20 % per 0.1 µA while the loop keeps tracking
temperature (design notes, Line gain at the row's own step and the notes after it). The reviewer
read only the three documents and worked on stand-in decks of a generic CML cell, so its figures are
stand-in figures. Nothing of this change is built, so every finding is open.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - Z1
     - serious
     - With a ±20 mV step, 0.5 % of stage gain moves the gap between two flip points by 0.1 to
       0.2 mV against a 0.3 mV threshold step, so the sign is wrong for errors up to 0.75 to 1.5 % a
       stage.
     - Hold the threshold near the midpoint and count decisions with the step alternating, about
       180 comparison pairs for a 3σ decision at 0.5 mV rms noise, at the row's ±50 mV.
     - Comparator bench with the stage gain 0.25 % above and below target on 30 or more seeds.
       Open. A stand-in comparator whose trim is dithered over four codes gave the right sign at
       ±0.25 % on 31 of 31 seeds at tt without noise (the count is exact when the trim step is under
       twice X), on a branch that is not part of the slice.
   * - Z2
     - serious
     - Eight bits of 0.3 mV span ±38 mV, and a StrongARM of the slicers' size has about 23 mV raw
       sigma, so about 10 % of comparators flip outside the range.
     - Trim or autozero the comparator's offset, and size the threshold at 5σ of what is left.
     - Comparator bench prints each flip point's distance from the ends. Open. The same stand-in
       reaches 5.49 times its raw offset sigma (1.17 mV over 31 seeds at tt), but the stages' own
       output offsets at the comparator, about 1.7 mV sigma by estimate, are not inside that reach.
   * - Z3
     - serious
     - A stage trimmed to 0.975 at ±20 mV is about 0.93 at the row's ±50 mV, so the line lands near
       0.73 with no mismatch.
     - Measure at the row's amplitude, and raise the replica's 28 mV reference to the row's swing so
       the loop tracks compression over process and temperature.
     - Line mismatch bench with codes found at ±50 mV. Open.
   * - Z4
     - serious
     - Compression is worst at ff and 0 °C, where the loop runs the least current (stand-in 2.9 % a
       cell at ±50 mV, 0.49 over 24 cells).
     - Measure the row's step at ff and tt at 0 °C too, and size the linear range there.
     - The line without mismatch at both temperature ends of every corner. Open. The line mismatch
       bench now prints the line's gain without mismatch at each corner's own temperature (ff is
       at 0 °C): 0.767, 0.797 and 0.714.
   * - Z5
     - moderate
     - A 4-fin pair tops out at a stage gain of 0.87 at tt and 0.66 at ss and 100 °C, and a ratio of
       0.18 drops the eye at ss to about 36 mV, so neither widens the range.
     - Source degeneration (2 kΩ with 3.4 kΩ loads cut ff, 0 °C compression from 3.1 to 1.2 % a cell
       in the stand-in), bypassed by a capacitor at 8 GHz if the stage loss needs it, with the
       headroom at ss and 100 °C checked.
     - Sweep on the slice's cell, then the row's step at every corner and both ends. Open. 2128 ohm
       between split tails with 3192 ohm loads and 3.5 fF raised the line to 0.869, 0.871 and 0.842
       at tt, ss and ff, but is not taken yet (design notes, Degenerated delay cells).
   * - Z6
     - serious
     - The loops' offsets (38 and 31 mV sigma) reach 2.5 to 4.9 µA at 5σ at the combiner, against a
       code range of ±1.53 µA.
     - Size the range at 5σ, 11 or 12 bits at 3 nA.
     - Mismatch bench prints each code's distance from its ends on 30 or more seeds. Open.
   * - Z7
     - moderate
     - A step entered after stage 1's first cell leaves that cell untrimmed, 3.0 % of cell gain at
       tt and 6.3 % at ff and 0 °C for an 11 mV tail offset.
     - Step the termination's vtt as two nodes during the phase (±57 mV gives ±50 mV at in0, about
       0.57 mA a side).
     - Mismatch on stage 1's first cell alone. Open.
   * - Z8
     - serious
     - Reusing the loop's own preamplifiers compares the gain with one, carries the trim and the
       preamplifiers' offsets in the comparison, loads the last cell while switched, and must hold
       vctl through every search step.
     - Use a comparator a stage.
     - None needed once that scheme is dropped. Open.
   * - Z9
     - moderate
     - An 11 mV tail offset changes the cell gain by −3.4 % at 0 °C and −1.4 % at 100 °C, so a code
       found at one end leaves about 60 % of the error at the other, about 4 % of the line in sigma.
     - Print the cross-temperature case without claiming it, and lower the tails' share of the
       error (lower gm/Id or degenerated tails).
     - Cross-temperature case on 30 or more seeds. Open.
   * - Z10
     - moderate
     - A bench that finds codes by an ideal small-signal sign cannot fail for a bad measurement, and
       10 seeds of four stages rarely draw a 3σ stage.
     - Find codes as the chip would, two operating points a code, with the DAC's own steps and the
       seed's comparator offset, on 30 or more seeds.
     - Line mismatch bench. Open.
   * - Z11
     - moderate
     - Live data adds up to about ±100 mV to out − 0.975·in, because the two nodes are 31.25 ps apart,
       and nothing promises an idle host transmitter.
     - Fail by name (failed:cal_gain:input_active) when the data slicers see transitions, and state
       the condition in the datasheet.
     - Logic bench case with data during the phase. Open. A cal_gain phase with both named failures
       passes its logic-bench cases on a branch that is not part of the slice.
   * - Z12
     - minor
     - The plan's ratio is 0.30 to 0.33, the slice's 0.25, so the row's ±50 mV follows the netlist,
       not the plan.
     - State the ratio with the row's step.
     - Line mismatch bench header. Open.
   * - Z13
     - minor
     - The offset loop pulls the measured gain down by about π·f_c/(2·f_alt), and a trim from CMOS bits
       moves two steps for 1 % of supply.
     - Alternate the step on every comparison (126 MHz or faster), and take the DAC's levels from
       the bias.
     - Comparator bench with the offset loop closed, and a supply step. Open.

Points worked and found holding: the M1 stage product against its small-signal figure, the
constant-gm arithmetic over 24 cells, ±50 mV at in0 from ±200 mV at the pads at a ratio of 0.25,
the eye's 1 % margin ruling out a lower ratio, the energy left for twice the line's current
(0.17 pJ/bit), the trim step of 3 nA at about 0.6 % of stage gain, the trim point at the error
combiner within one corner and temperature, and gain calibration ahead of slicer offsets.

The reviewer recommends keeping the replica loop and the trim at its error combiner, holding the
loop at the row's swing, sizing the linear range by degeneration against both the row's step and the
stage gain row at ff and 0 °C, measuring with a comparator a stage by counted decisions at ±50 mV
with its offset trimmed into range, and a code range of 5σ. The order of work is the row's step at
ff and tt at 0 °C, then the linear-range sweep, then the comparator on a stand-in, then the trim
DAC, the sequencer phase and the bench's codes found through an emulated comparator.
