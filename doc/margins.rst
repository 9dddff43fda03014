.. Written by python3 -m pufir.wire_loads (make wire-loads); do not edit.

Run on 2026-12-20 at commit 0bd44e3, lane again at bf86ffa, schematic, ``signoff sim`` at tt, ss, ff with cwire at 0.15 fF and at 0.3 fF. Each figure is the row's worst over the corners and its own settings, with the corner named. A margin is the distance inside the limit over the limit, or over half the window for a row with two bounds, and for a limit of zero it is given in the row's unit.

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
     - 0.9361 at ss
     - 17 %
     - 0.8208 at tt
     - 3 %
     - -14.4 points
   * - trained_end_stops
     - at most 0 codes
     - 0 codes at tt
     - 0 codes
     - 1 codes at ss
     - -1 codes
     - -1 codes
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
     - 1.989 dB at ss
     - 1 %
     - 2.255 dB at ss
     - -13 %
     - -13.3 points
   * - line_offset
     - at most 15 mV
     - 1.121 mV at tt
     - 93 %
     - 1.121 mV at tt
     - 93 %
     - +0.0 points
   * - line_gain_mismatch
     - at least 0.8
     - 0.0042 at tt
     - -99 %
     - 0.0042 at tt
     - -99 %
     - +0.0 points
   * - tap_offset
     - at most 15 mV
     - 6.225 mV at tt
     - 59 %
     - 6.225 mV at tt
     - 59 %
     - +0.0 points
   * - summer_common_mode
     - at least 0.45 V
     - 0.4766 V at ss
     - 6 %
     - 0.4765 V at ss
     - 6 %
     - -0.0 points
   * - tap_linearity
     - at most 1 dB
     - 0.4982 dB at ss temp=0
     - 50 %
     - 0.4982 dB at ss temp=0
     - 50 %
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
     - 2.28 cycles at ss
     - 72 %
     - 2.4 cycles at ss
     - 70 %
     - -1.5 points
   * - pad_gain_ss (stretch)
     - at least 0.42
     - 0.1395 at ss
     - -67 %
     - 0.1395 at ss
     - -67 %
     - +0.0 points
   * - summer_pole
     - at least 12 GHz
     - 14.99 GHz at ss
     - 25 %
     - 14.3 GHz at ss
     - 19 %
     - -5.8 points
   * - clock_duty
     - 48 to 52 %
     - 51.22 % at ss
     - 39 %
     - 51.17 % at ff
     - 41 %
     - +2.4 points
   * - des_pattern
     - at most 0 errors
     - 0 errors at tt
     - 0 errors
     - 20 errors at ss
     - -20 errors
     - -20 errors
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
     - 32 errors at ss
     - -32 errors
     - -32 errors
   * - prbs_bits
     - at least 127 bits
     - 127 bits at tt
     - 0 %
     - 127 bits at tt
     - 0 %
     - +0.0 points
   * - eye_height_ss
     - at least 50 mV
     - 20.38 mV at ss
     - -59 %
     - 19.21 mV at ss
     - -62 %
     - -2.3 points
   * - eye_width_ss
     - at least 0.45 UI
     - 0.8406 UI at ss
     - 87 %
     - 0.7647 UI at ss
     - 70 %
     - -16.9 points
   * - energy_tt
     - at most 1.6 pJ/bit
     - 0.314 pJ/bit at tt
     - 80 %
     - 0.3202 pJ/bit at tt
     - 80 %
     - -0.4 points
   * - energy_stretch (stretch)
     - at most 1 pJ/bit
     - 0.314 pJ/bit at tt
     - 69 %
     - 0.3202 pJ/bit at tt
     - 68 %
     - -0.6 points
   * - model_agreement
     - at most 20 %
     - 0.87 % at tt
     - 96 %
     - 3.02 % at ff
     - 85 %
     - -10.7 points
   * - tap_delay
     - 27.25 to 35.25 ps
     - 30.84 ps at ss
     - 90 %
     - 33.33 ps at tt
     - 48 %
     - -41.5 points
   * - tap_cin_change
     - at most 2 %
     - 0.02822 % at tt
     - 99 %
     - 0.02554 % at tt
     - 99 %
     - +0.1 points
   * - tap_cout_change
     - at most 2 %
     - 0.0001981 % at ff
     - 100 %
     - 0.000555 % at tt
     - 100 %
     - -0.0 points
   * - slicer_offset
     - at most 8 mV
     - 1.25 mV at tt
     - 84 %
     - 2.25 mV at ss
     - 72 %
     - -12.5 points
   * - slicer_seeds
     - at least 30 seeds
     - 32 seeds at tt
     - 7 %
     - 32 seeds at tt
     - 7 %
     - +0.0 points
   * - return_loss
     - at least 10 dB
     - 12.96 dB at ss rscale=1.15
     - 30 %
     - 12.95 dB at ss rscale=1.15
     - 30 %
     - -0.1 points
   * - model_eye_height_ss
     - at least 50 mV
     - 20.23 mV at ss
     - -60 %
     - 18.99 mV at ss
     - -62 %
     - -2.5 points
   * - model_eye_width_ss
     - at least 0.45 UI
     - 0.8277 UI at ss
     - 84 %
     - 0.7522 UI at ss
     - 67 %
     - -16.8 points
   * - model_margin (stretch)
     - at least 20 mV
     - 3.583 mV at ss
     - -82 %
     - 3.019 mV at ss
     - -85 %
     - -2.8 points
