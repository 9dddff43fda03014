Design review
=============

Before any design work the plan was read against the specification and the locked limits, with
hand and numpy arithmetic and no circuit simulation. A second reading of the plan added
three cases (S1 to S3). Each finding is listed with the case that fails, its severity, the fix in the
design or the reason there is none, and the test or run that covers it. A finding whose part is not
built yet stays open, and its rows stand in ``signoff/pending``.

Findings
--------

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
     - Five constant tails through a plain resistive summer leave at most 0.215 V of drop at ss, so
       a full-scale tap gives about 82 mV and the eye falls under 50 mV.
     - ``ffe_load`` has PMOS bleeders under common-mode feedback carrying about 80 % of the taps'
       current, and a 7-bit summer trim.
     - ``benches/summer.sp`` prints the summer common mode and full-scale swing at each corner
       (lowest common mode 0.462 V at ss with every tap swinging, one tap's full-scale swing ±29 mV at ss and ±40 mV at tt). Row summer_common_mode is met. The eye_height_ss row stays open, because the summer's gain-bandwidth falls short of the plan (see the design notes).. The eye_height_ss row stays pending.
   * - R2
     - serious
     - With data on the quad, a tap at 10 to 50 % of full scale expands by 2 to 7 dB at ±200 mV, so
       a model with one small-signal response a code misses the transistors.
     - The quad runs in moderate inversion and the termination divides the pad swing by four, so a
       quad sees about ±50 mV. The model takes each code's large-signal transfer.
     - ``benches/tap_transfer.sp``, three codes at two amplitudes (worst 0.43 dB at ff). Row tap_linearity is met, and model_agreement is met at every corner (8.8 to 14 %).. The lane's
       model_agreement row.
   * - R3
     - serious
     - With error only at the data instant, a half-UI tap's regressor adds no condition of its own,
       so the codes drift to an end stop.
     - Updates only where the data matches the threshold's sign, and leakage of one LSB every 2^L
       updates.
     - Open: the logic is not built yet. A logic-bench case from two start points is planned.
   * - R4
     - serious
     - The clock edge at t_m + t_ck samples at t_m + 2 t_ck, 0.44 UI off centre at ss.
     - The bench clock edge is placed at t_m − t_ck, with t_ck from the clock deck at the corner.
     - ``tests/test_channel.py`` holds the ladder's pulse response to the FFT of the S21 and its
       delay within 2 ps (pulse peak within 0.3 % and delay within 0.5 ps). The lane places the clock edge at t_m − t_ck, with t_ck of 30.0, 41.3 and 23.1 ps at tt, ss and ff.. The prbs_errors rows.
   * - R5
     - serious
     - A T/2 stage of n first-order cells loses 4.2, 3.2 and 2.5 dB at 8 GHz for n = 2, 3, 4, so tap 4
       is down 10 to 17 dB.
     - Stages of six cells, at most 2 dB a stage.
     - The delay bench prints stage gain and loss at 8 GHz beside tap_delay (1.63 to 1.94 dB at the corners, row stage_loss met). Stage gain is held by a replica loop, see S2..
   * - R6
     - serious
     - Offsets are trimmed at weight zero, but the taps' own mismatch shifts the summer by 4 to
       5.5 mV sigma with the cursor at full scale, and nothing corrects the data slicers.
     - The sequencer adapts both levels and shifts every slicer trim by their midpoint.
     - Open: the logic is not built yet.
   * - R7
     - serious
     - A divider reset from a register can stop the clock that the logic runs on.
     - The divide-by-4 in ``des_1to4`` is self-starting and has no reset.
     - The divider bench from each start state at each corner (17 start states a corner, rows divider_start and divider_settling; by hand every start divided within 2.4 cycles).. The logic's reset test
       is open with the logic.
   * - R8
     - moderate
     - With full scale equal to the cursor's weight, the best weights sit on the end stops.
     - The cursor is held at two thirds of full scale (code 21 of 31).
     - The lane prints its codes in its run folder (``lane_codes.txt``).
   * - R9
     - moderate
     - The CPU budget left out the faults' reruns and the model bench's own decks.
     - Faults aim at the short benches, never at the lane.
     - The README records the wall time of the CI run.
   * - R10
     - moderate
     - A 6-bit trim of 3 mV reaches ±93 mV against ±115 mV for five sigma.
     - A 7-bit signed trim of at most 2 mV a step.
     - The slicer bench, 32 fixed seeds a corner, gives a raw sigma of 26.4 to 29.3 mV, a worst
       raw offset of 74 mV and a trim range of ±87.5 to ±131 mV. The offset after trim is 6.25, 8.75
       and 3.25 mV at tt, ss and ff, so slicer_offset is open at ss, where the range covers only
       3.3 sigma.
   * - R11
     - moderate
     - A self-synchronising PRBS7 checker passes an all-zero stream and counts each error three
       times.
     - A reference seeded once, then free-running, and a window with no transitions counts as an
       error. The lane compares with the sent bits at one latency, never inverted.
     - ``tests/test_measure.py`` covers the lane's compare. The logic checker is open.
   * - S1
     - serious
     - Mismatch offset builds up along the DC-coupled line of 16 to 24 cells and can saturate the
       later taps, where no trim reaches.
     - None yet. A per-stage offset trim set by offset_cal, or AC coupling between the stages, is the next step.
     - Still open. The line mismatch bench (three fixed seeds at tt) gives 311 mV at in4 and a line gain of 0.0025 on its worst seed, so the later cells saturate as the case says. Rows line_offset and line_gain_mismatch stand in ``signoff/pending``.
   * - S2
     - serious
     - A constant I·R bias lets cell gain follow gm/I over temperature, and over 16 to 24 cells a
       10 % change leaves tap 4 with a fifth of its signal.
     - Each delay stage holds its gain with a replica chain and a gain loop on an extra tail, in place of a plain mirror of iref.
     - The line bench at 0 and 100 °C at each corner gives stage gains of 0.960 to 1.007. Row stage_gain_low is met, and stage_gain_high is open at ff and 100 °C (1.007 against 1.0).
   * - S3
     - serious
     - The 2 GHz transfer from the deserialiser to the gearbox has no timing agreement, so hold can
       fail at one corner while every row passes.
     - ``des_1to4`` launches its nibbles on the falling edge of ck2g, and the gearbox captures on
       the rising edge. The flow's input delays are to come from the deserialiser's simulated
       output delays at the slow and fast corners.
     - The nibbles change 35 to 64 ps after the falling edge and are set up at least 196 ps before the rising edge at every corner (deserialiser pattern bench, by hand). The flow's input delays wait for the flow, listed in ``signoff/pending``.
