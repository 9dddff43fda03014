.. Written by python3 -m pufir.wire_loads (make wire-loads); do not edit.

Run on 2026-12-22 at commit 21c412e, des again at 8c4fcf1, schematic, ``signoff sim`` at tt, ss, ff with cwire at 0.15 fF and at 0.3 fF. Each figure is the row's worst over the corners and its own settings, with the corner named. A margin is the distance inside the limit over the limit, or over half the window for a row with two bounds, and for a limit of zero it is given in the row's unit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Margin
     - Doubled wire loads
     - Margin
     - Moved
   * - trained_eye_ratio
     - at least 0.8
     - 0.9545 at ss
     - 19 %
     - 0.9694 at ss
     - 21 %
     - +1.9 points
   * - trained_end_stops
     - at most 0 codes
     - 0 codes at tt
     - 0 codes
     - 0 codes at tt
     - 0 codes
     - +0 codes
   * - tap_weight_monotonic
     - at most 0 codes
     - 0 codes at tt
     - 0 codes
     - 0 codes at tt
     - 0 codes
     - +0 codes
   * - stage_gain_low
     - at least 0.95
     - 0.9531 at ss temp=100
     - 0 %
     - 0.9531 at ss temp=100
     - 0 %
     - -0.0 points
   * - stage_gain_high
     - at most 1
     - 0.9984 at ff temp=100
     - 0 %
     - 0.9984 at ff temp=100
     - 0 %
     - +0.0 points
   * - stage_loss
     - at most 2 dB
     - 1.837 dB at ss
     - 8 %
     - 2.096 dB at ss
     - -5 %
     - -12.9 points
   * - line_offset
     - at most 15 mV
     - 2.754 mV at ss
     - 82 %
     - 2.754 mV at ss
     - 82 %
     - +0.0 points
   * - line_gain_mismatch
     - at least 0.8
     - 0.0002 at ss
     - -100 %
     - 0.0002 at ss
     - -100 %
     - +0.0 points
   * - tap_offset
     - at most 15 mV
     - 10.45 mV at ss
     - 30 %
     - 10.45 mV at ss
     - 30 %
     - +0.0 points
   * - line_ripple
     - at most 0.5 mV
     - 0.0407 mV at ff
     - 92 %
     - 0.0479 mV at ff
     - 90 %
     - -1.4 points
   * - gain_loop_phase_margin
     - at least 45 deg
     - 67.62 deg at ff
     - 50 %
     - 61.91 deg at ff
     - 38 %
     - -12.7 points
   * - gain_loops_railed
     - at most 0 loops
     - 9 loops at ss
     - -9 loops
     - 9 loops at ss
     - -9 loops
     - +0 loops
   * - summer_common_mode
     - at least 0.45 V
     - 0.4675 V at ss
     - 4 %
     - 0.4675 V at ss
     - 4 %
     - -0.0 points
   * - tap_tail_headroom
     - at least 0.08 V
     - 0.1088 V at ss
     - 36 %
     - 0.1088 V at ss
     - 36 %
     - +0.0 points
   * - summer_cc_ratio
     - at most 0.6
     - 0.5002 at ff
     - 17 %
     - 0.5002 at ff
     - 17 %
     - +0.0 points
   * - summer_cc_ratio_cold
     - at most 0.6
     - 0.5105 at ss
     - 15 %
     - 0.5105 at ss
     - 15 %
     - +0.0 points
   * - summer_cc_ratio_hot
     - at most 0.6
     - 0.3933 at ss
     - 34 %
     - 0.3933 at ss
     - 34 %
     - +0.0 points
   * - tap_tail_headroom_cold
     - at least 0.08 V
     - 0.1025 V at ss
     - 28 %
     - 0.1025 V at ss
     - 28 %
     - +0.0 points
   * - lower_pair_headroom_cold
     - at least 0.08 V
     - 0.1373 V at ss
     - 72 %
     - 0.1373 V at ss
     - 72 %
     - +0.0 points
   * - tap_tail_headroom_hot
     - at least 0.08 V
     - 0.1088 V at ss
     - 36 %
     - 0.1088 V at ss
     - 36 %
     - +0.0 points
   * - lower_pair_headroom_hot
     - at least 0.08 V
     - 0.1343 V at ss
     - 68 %
     - 0.1343 V at ss
     - 68 %
     - +0.0 points
   * - summer_cc_ratio_seeds
     - at most 0.6
     - 0.5833 at ss
     - 3 %
     - 0.5833 at ss
     - 3 %
     - +0.0 points
   * - summer_trim_reach
     - at least 5
     - 3.828 at ss
     - -23 %
     - 3.828 at ss
     - -23 %
     - +0.0 points
   * - summer_compression
     - at most 1 dB
     - 4.386 dB at ff
     - -339 %
     - 4.386 dB at ff
     - -339 %
     - +0.0 points
   * - summer_cc_monotonic
     - at least 1
     - 1 at tt
     - 0 %
     - 1 at tt
     - 0 %
     - +0.0 points
   * - tap_linearity
     - at most 1 dB
     - 0.4274 dB at tt temp=0
     - 57 %
     - 0.4274 dB at tt temp=0
     - 57 %
     - +0.0 points
   * - divider_start
     - at most 0 states
     - 0 states at tt
     - 0 states
     - 0 states at tt
     - 0 states
     - +0 states
   * - divider_settling
     - at most 8 cycles
     - 2.04 cycles at ss
     - 74 %
     - 2.17 cycles at ss
     - 73 %
     - -1.6 points
   * - pad_gain_ss (stretch)
     - at least 0.42
     - 0.4541 at ss
     - 8 %
     - 0.4541 at ss
     - 8 %
     - -0.0 points
   * - summer_gbw_ss
     - at least 9.1 GHz
     - 13.03 GHz at ss
     - 43 %
     - 12.15 GHz at ss
     - 34 %
     - -9.7 points
   * - clock_duty
     - 48 to 52 %
     - 51.06 % at ff
     - 47 %
     - 51.06 % at ff
     - 47 %
     - +0.4 points
   * - des_pattern
     - at most 0 errors
     - 0 errors at tt
     - 0 errors
     - 0 errors at tt
     - 0 errors
     - +0 errors
   * - des_window
     - at least 30 ps
     - 64 ps at ff
     - 113 %
     - 64 ps at ff
     - 113 %
     - +0.0 points
   * - slicer_trim_reach
     - at least 5
     - 6.5 at ff
     - 30 %
     - 6.762 at ff
     - 35 %
     - +5.2 points
   * - prbs_errors_tt
     - at most 0 errors
     - 0 errors at tt
     - 0 errors
     - 0 errors at tt
     - 0 errors
     - +0 errors
   * - prbs_errors
     - at most 0 errors
     - 0 errors at tt
     - 0 errors
     - 0 errors at tt
     - 0 errors
     - +0 errors
   * - prbs_bits
     - at least 127 bits
     - 127 bits at tt
     - 0 %
     - 127 bits at tt
     - 0 %
     - +0.0 points
   * - eye_height_ss
     - at least 50 mV
     - 50.55 mV at ss
     - 1 %
     - 49.8 mV at ss
     - -0 %
     - -1.5 points
   * - eye_width_ss
     - at least 0.45 UI
     - 0.8787 UI at ss
     - 95 %
     - 0.8493 UI at ss
     - 89 %
     - -6.5 points
   * - energy_tt
     - at most 1.6 pJ/bit
     - 0.3281 pJ/bit at tt
     - 79 %
     - 0.331 pJ/bit at tt
     - 79 %
     - -0.2 points
   * - energy_stretch (stretch)
     - at most 1 pJ/bit
     - 0.3281 pJ/bit at tt
     - 67 %
     - 0.331 pJ/bit at tt
     - 67 %
     - -0.3 points
   * - model_agreement
     - at most 20 %
     - 3.73 % at ff
     - 81 %
     - 3.81 % at ff
     - 81 %
     - -0.4 points
   * - tap_delay
     - 27.25 to 35.25 ps
     - 30.74 ps at tt
     - 87 %
     - 33.13 ps at ss
     - 53 %
     - -34.4 points
   * - tap_cin_change
     - at most 2 %
     - 0.0003545 % at ff
     - 100 %
     - 0.0002889 % at ff
     - 100 %
     - +0.0 points
   * - tap_cout_change
     - at most 2 %
     - 0.0001629 % at ff
     - 100 %
     - 0.0001132 % at tt
     - 100 %
     - +0.0 points
   * - slicer_offset
     - at most 8 mV
     - 1.219 mV at ff
     - 85 %
     - 1.219 mV at ff
     - 85 %
     - +0.0 points
   * - slicer_seeds
     - at least 30 seeds
     - 32 seeds at tt
     - 7 %
     - 32 seeds at tt
     - 7 %
     - +0.0 points
   * - return_loss
     - at least 10 dB
     - 12.95 dB at ss rscale=1.15
     - 30 %
     - 12.94 dB at ss rscale=1.15
     - 29 %
     - -0.1 points
   * - model_eye_height_ss
     - at least 50 mV
     - 51.17 mV at ss
     - 2 %
     - 50.5 mV at ss
     - 1 %
     - -1.3 points
   * - model_eye_width_ss
     - at least 0.45 UI
     - 0.8649 UI at ss
     - 92 %
     - 0.8299 UI at ss
     - 84 %
     - -7.8 points
   * - model_margin (stretch)
     - at least 20 mV
     - 19.04 mV at ss
     - -5 %
     - 18.64 mV at ss
     - -7 %
     - -2.0 points
