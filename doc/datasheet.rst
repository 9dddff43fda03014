pufir datasheet
===============

pufir receives 16 Gb/s NRZ from the host side of an optical-module retimer and hands 16 bits at
2 GHz to its logic. The equaliser is a reverse-gain distributed transversal filter carried to
ASAP7: the pad is terminated at once, four active delay stages of T/2 (31.25 ps) make the line, and
five Gilbert-cell taps at 0, 0.5, 1, 1.5 and 2 UI sum their currents into one resistive load. Two
StrongARM slicers sample the summer on each half-rate clock phase, one for data and one for error
against a threshold, and a 1:4 deserialiser on each half brings their decisions to 2 GHz.

Every figure here is from the schematic (pre-layout SPICE subcircuits on the kit's predictive
models, estimated wire loads of 0.15 fF a net). Nothing analog is drawn on ASAP7.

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

The bench transmitter sends PRBS7 at 0.8 Vppd open circuit behind 100 Ω with 20 ps edges and 150 fF
of pad capacitance a side. The channel is the project's own RLGC host trace of 49.1 mm, 14.0 dB at
8 GHz (skin 6.9 dB, dielectric 7.0 dB), 385.7 ps of delay, behind 100 nF of board coupling and
150 fF a side at the receiver's pads. These channel figures come from its scikit-rf model in
``pufir/channel.py``, and ``tests/test_channel.py`` holds the SPICE ladder to that model. The bench clock is 8 GHz, 0.3 Vpp a side, 15 ps edges,
behind 50 Ω a side.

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
     - 20 µA reference current into the slice
   * - dt3..dt0
     - delay trim, shared by the four stages (code per corner in ``pufir/trim_table.csv``)
   * - wKs, wKb4..wKb0
     - sign and magnitude of tap K's weight (K = 0 to 4), s high for a positive weight
   * - st6..st0
     - summer offset trim, st6 the sign
   * - ths, thb5..thb0
     - error threshold, sign and magnitude
   * - sd0t, se0t, sd1t, se1t (6..0 each)
     - offset trims of the data and error slicers on ck0 and ck180
   * - q03..q00, r03..r00
     - data and error nibble of the ck0 half, q0 the oldest
   * - q13..q10, r13..r10
     - the same for the ck180 half
   * - ck2g
     - 2 GHz clock; nibbles change after its falling edge and are captured on its rising edge

The serial order of one ck2g cycle, oldest first, is q00, q10, q01, q11, q02, q12, q03, q13.

Results
-------

The lane's figures (errors, eyes, energy and the model's agreement) are in the README's results
table. The block figures below come from the same ``signoff run`` on 2026-12-19, on the schematic,
except where a line says it was run by hand.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - delay trim code (of 0 to 15)
     - 5
     - 4
     - 6
     - delay, from ``pufir/trim_table.csv``
   * - stage delay at that code
     - 31.19 ps
     - 31.49 ps
     - 31.11 ps
     - delay
   * - delay trim step, largest (by hand, all 16 codes)
     - 1.32 ps
     - 1.10 ps
     - 1.53 ps
     - ``python -m pufir.trim_table``
   * - stage gain, lowest and highest of four
     - 0.971, 0.972
     - 0.960, 0.970
     - 0.980, 0.980
     - line
   * - stage loss at 8 GHz, worst of four
     - 1.80 dB
     - 1.94 dB
     - 1.63 dB
     - line
   * - in0 over the pad swing
     - 0.25
     - 0.25
     - 0.25
     - line
   * - slice input capacitance a side, pad excluded
     - 0.38 fF
     - 0.39 fF
     - 0.39 fF
     - rl
   * - tap gain at full scale, ±50 mV in
     - 0.81
     - 0.58
     - 0.91
     - summer
   * - summer pole
     - 13.8 GHz
     - 12.4 GHz
     - 16.7 GHz
     - summer
   * - summer common mode, lowest with every tap swinging
     - 0.488 V
     - 0.462 V
     - 0.515 V
     - summer
   * - tap transfer against linear, worst of three codes and two amplitudes
     - 0.38 dB
     - 0.25 dB
     - 0.43 dB
     - tap_transfer
   * - clock path delay t_ck
     - 30.6 ps
     - 42.7 ps
     - 23.2 ps
     - clock
   * - ck0 duty cycle
     - 50.76 %
     - 50.94 %
     - 50.77 %
     - clock
   * - deserialiser pattern errors (96 bits)
     - 0
     - 0
     - 0
     - des

Energy
------

The lane measures 0.31 pJ/bit at tt (4.9 mW at 16 Gb/s), from the supply current over the 127
compared bits, with the bias reference drawn from the same supply. The split below is from the block
benches at tt and adds up to the lane's figure within the rounding.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
     - Bench
   * - four delay stages
     - 2.57 mW
     - line (0.643 mW a stage)
   * - five taps
     - 1.53 mW
     - summer (305 µW a tap)
   * - four slicers
     - 0.26 mW
     - slicer_func, by hand (65 µW each)
   * - deserialisers, both halves
     - 0.19 mW
     - des
   * - clock receiver and buffers
     - 0.14 mW
     - clock
   * - bias, summer feedback and DACs
     - about 0.25 mW
     - estimated from the sizes

Margins with doubled wire loads
-------------------------------

The specification asks how each margin moves when every wire load doubles. That run has not been
made yet, and it stands in ``signoff/pending``.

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
     - six CML cells a stage, 31.25 ps, trimmed by a 4-bit code and held at unity gain by a replica
       loop
     - ASAP7 has no spiral inductors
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
     - weights from least squares on the block simulations now, and sign-sign LMS in the logic later
     - the original left adaptation to future work
   * - laser-trimmed terminations
     - untrimmed 50 Ω
     - no trim step in production
