.. Written by python3 -m pufir.swing_range (make swing-range); do not edit.

Run on 2026-12-22 at commit c73c781 by ``make swing-range``, schematic, 26.1 CPU-minutes. The DC sweep drives the pads through 50 Ω a side up to 4 times the specification's swing with tap 0 at full scale, the other taps at code 0 and each stage's offset loop held at its zero-input state. A level is an amplitude at in0 (half its peak-to-peak), and its multiple is of in0's amplitude at the specification's 0.8 Vppd. Compression is the secant gain over ±level against the slope at zero.

.. list-table:: DC compression at each corner's own temperature
   :header-rows: 1

   * - Corner
     - Path
     - Small-signal gain
     - 1 dB point at in0
     - Times the swing
     - At 1 times
     - At 1.1 times
     - At 2 times
   * - tt
     - in0 to in4
     - 0.938
     - ±36.4 mV
     - 0.73
     - 1.74 dB
     - 2.04 dB
     - 4.84 dB
   * - tt
     - in0 to in1
     - 0.984
     - ±69.8 mV
     - 1.40
     - 0.53 dB
     - 0.64 dB
     - 1.92 dB
   * - tt
     - in0 to tap 0's output current
     - 5.225 mS
     - ±105.3 mV
     - 2.11
     - 0.32 dB
     - 0.37 dB
     - 0.93 dB
   * - tt
     - in0 to the summer, tap 0 alone
     - 2.710
     - ±34.8 mV
     - 0.70
     - 1.75 dB
     - 2.00 dB
     - 4.14 dB
   * - ss
     - in0 to in4
     - 0.859
     - ±63.2 mV
     - 1.18
     - 0.74 dB
     - 0.88 dB
     - 2.45 dB
   * - ss
     - in0 to in1
     - 0.953
     - ±116.7 mV
     - 2.18
     - 0.22 dB
     - 0.27 dB
     - 0.85 dB
   * - ss
     - in0 to tap 0's output current
     - 3.220 mS
     - ±113.2 mV
     - 2.12
     - 0.32 dB
     - 0.37 dB
     - 0.93 dB
   * - ss
     - in0 to the summer, tap 0 alone
     - 1.824
     - ±59.2 mV
     - 1.11
     - 0.85 dB
     - 0.99 dB
     - 2.38 dB
   * - ff
     - in0 to in4
     - 0.954
     - ±28.9 mV
     - 0.63
     - 2.20 dB
     - 2.56 dB
     - 5.73 dB
   * - ff
     - in0 to in1
     - 0.989
     - ±56.1 mV
     - 1.22
     - 0.69 dB
     - 0.82 dB
     - 2.40 dB
   * - ff
     - in0 to tap 0's output current
     - 6.783 mS
     - ±114.1 mV
     - 2.48
     - 0.21 dB
     - 0.25 dB
     - 0.70 dB
   * - ff
     - in0 to the summer, tap 0 alone
     - 3.074
     - ±27.8 mV
     - 0.60
     - 2.12 dB
     - 2.40 dB
     - 4.71 dB

in0's amplitude at the specification's swing is ±50.0 mV at tt, ±53.5 mV at ss, ±45.9 mV at ff (the pads at ±200 mV at tt and a ratio of 0.250).

.. list-table:: Lane at tt, trained on the model at each swing
   :header-rows: 1

   * - Times the swing
     - Transmitter
     - Errors
     - Bits
     - Eye height
     - Eye width
     - Model eye
     - w0 to w4
     - CPU
   * - 0.50
     - 400 mVppd
     - 0
     - 127
     - 36.5 mV
     - 0.840 UI
     - 37.6 mV
     - 30, 21, -30, 13, 0
     - 4.6 min
   * - 0.71
     - 566 mVppd
     - 0
     - 127
     - 51.6 mV
     - 0.855 UI
     - 52.3 mV
     - 28, 21, -25, 0, 14
     - 4.6 min
   * - 1.00
     - 800 mVppd
     - 0
     - 127
     - 72.4 mV
     - 0.848 UI
     - 73.4 mV
     - 30, 21, -30, -1, 11
     - 4.9 min
   * - 1.41
     - 1131 mVppd
     - 0
     - 127
     - 100.8 mV
     - 0.867 UI
     - 99.2 mV
     - 30, 21, -31, 6, 18
     - 5.0 min
   * - 2.00
     - 1600 mVppd
     - 0
     - 127
     - 135.7 mV
     - 0.858 UI
     - 130.1 mV
     - 30, 21, -30, 2, 31
     - 4.8 min

At tt and the specification's swing the DC sweep finds in0 to in4 1.74 dB of compression, past 1 dB.

.. list-table:: Return loss to 8 GHz, worst of the termination's spread, against capacitance added at the pad
   :header-rows: 1

   * - Added a side
     - tt
     - ss
   * - 0.0 fF
     - 13.99 dB
     - 12.95 dB
   * - 10.0 fF
     - 13.51 dB
     - 12.47 dB
   * - 20.0 fF
     - 13.06 dB
     - 12.01 dB
   * - 30.0 fF
     - 12.63 dB
     - 11.58 dB
   * - 40.0 fF
     - 12.23 dB
     - 11.18 dB
   * - 50.0 fF
     - 11.84 dB
     - 10.79 dB
   * - 60.0 fF
     - 11.47 dB
     - 10.42 dB
   * - 70.0 fF
     - 11.12 dB
     - 10.08 dB
   * - 80.0 fF
     - 10.79 dB
     - 9.74 dB
   * - 90.0 fF
     - 10.47 dB
     - 9.43 dB
   * - 100.0 fF
     - 10.16 dB
     - 9.13 dB
   * - 110.0 fF
     - 9.87 dB
     - 8.84 dB
   * - 120.0 fF
     - 9.59 dB
     - 8.57 dB
   * - 130.0 fF
     - 9.32 dB
     - 8.31 dB
   * - 140.0 fF
     - 9.07 dB
     - 8.05 dB
   * - 150.0 fF
     - 8.82 dB
     - 7.81 dB
   * - 160.0 fF
     - 8.58 dB
     - 7.58 dB
   * - 170.0 fF
     - 8.35 dB
     - 7.36 dB
   * - 180.0 fF
     - 8.13 dB
     - 7.15 dB
   * - 190.0 fF
     - 7.92 dB
     - 6.95 dB
   * - 200.0 fF
     - 7.71 dB
     - 6.75 dB

The capacitance that takes the return loss to 10 dB is 105.6 fF at tt, 83.1 fF at ss.

.. list-table:: PMOS switch at the termination's common mode (0.86 vdd), gate at vss
   :header-rows: 1

   * - Corner
     - On-resistance of one fin
     - On, both ends on the node
     - Off, drain on the node
   * - tt
     - 7.33 kΩ
     - 0.126 fF a fin
     - 0.038 fF a fin
   * - ss
     - 10.89 kΩ
     - 0.115 fF a fin
     - 0.037 fF a fin
   * - ff
     - 5.50 kΩ
     - 0.142 fF a fin
     - 0.038 fF a fin

.. list-table:: Switches to halve the ratio, sized at the worst corner's on-resistance
   :header-rows: 1

   * - Arrangement
     - On-resistance budget
     - Fins a switch
     - One on and one off, a side
   * - tap select
     - 10.94 Ω
     - 996
     - 180 fF
   * - shorting pair
     - 0.62 Ω
     - 17,429
     - 3151 fF

Return loss with the tap select's capacitance at in0 a side, by a rerun of signoff's composed rl deck with two capacitors added (unchanged rerun, then loaded): ss at rscale 0.85 13.90 to 13.45 dB; ss at rscale 1.15 12.95 to 12.51 dB; tt at rscale 0.85 14.86 to 14.36 dB; tt at rscale 1.15 13.99 to 13.49 dB.
