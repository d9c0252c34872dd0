Crossings
=========

The CI corners pair slow transistors with high passives at -40 C and fast transistors with low
passives at 85 C. The crossings below run the other combinations that the supply, temperature and
process ranges allow, once, outside CI. Each block's shortest bench runs at each crossing: the trim
bench for the filter, replica and logic, ``startup`` for the bias cell, ``opamp_loops`` for the opamp
and ``comparator`` for the comparator. The two input common-mode cases add ``im3``, ``stability`` and
``headroom``.

You run them with ``make crossings``, which writes a copy of the configuration and of the limits
under ``build/crossings/`` with the extra corners, never touching the locked file, and collects every
figure into ``build/crossings/results.csv``. Each run's exact ``signoff sim`` line is the first line of
its log in ``build/crossings/logs/``. The script exits non-zero only when a run crashed. A figure
that a bench could not make is listed as a failure.

The pass recorded here ran on the final design, with the drawn opamp simulated through its merged
extracted netlist (``doc/layout.rst``) in every bench except ``headroom``, which reads the schematic's
device names and runs with ``--schematic``. ``make crossings`` took 21.7 minutes on 2 cores on
2026-12-23.

Corners
-------

The passive corners use the kit's res_high_po, whose resistance rises with temperature, so the
product RC is highest with res and cap high at 85 C and lowest with res and cap low at -40 C.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high (the CI corner)
   * - ff_hot at 1.7 V
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_hot_high
     - ss
     - 1.7 V
     - 85 C
     - high
   * - ff_cold_low
     - ff
     - 1.7 V
     - -40 C
     - low
   * - ss_cold_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_hot_high
     - ff
     - 1.9 V
     - 85 C
     - high

Results
-------

Figures are from ``make crossings``. Margins are from ``opamp_loops`` (loop, first and second
common-mode loop), and the comparator's flip point and delay from ``comparator``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Bandwidth (MHz)
     - Attenuation (dB)
     - Untrimmed error
     - Start-up (mV)
     - Margins (deg)
     - Flip (mV) / delay (ns)
   * - ss_cold
     - 3
     - 10.15
     - 38.1
     - -21.7 %
     - 1.39
     - 68.2 / 70.6 / 91.5
     - 0.75 / 0.74
   * - ff_hot at 1.7 V
     - 25
     - 9.98
     - 37.7
     - +33.7 %
     - 1.21
     - 66.1 / 76.3 / 76.6
     - 0.75 / 0.48
   * - ss_hot_high
     - 2
     - 9.95
     - 35.8
     - -26.1 %
     - 1.58
     - 64.0 / 70.9 / 92.0
     - 0.375 / 0.83
   * - ss_hot_high, 8 samples
     - 1 to 2
     - 9.96 to 10.35
     - 34.1 to 36.1
     - -
     - -
     - -
     - -
   * - ff_cold_low
     - 28
     - 10.02
     - 40.9
     - +41.6 %
     - 1.02
     - 69.3 / 68.5 / 87.5
     - 1.5 / 0.46
   * - ff_cold_low, 8 samples
     - 28 to 29
     - 9.84 to 10.06
     - 40.4 to 42.0
     - -
     - -
     - -
     - -
   * - ss_cold_low
     - 28
     - 10.19
     - 40.1
     - +44.1 %
     - 1.32
     - 71.1 / 68.3 / 84.2
     - 1.5 / 0.99
   * - ff_hot_high
     - 0, end of range
     - 10.21
     - 34.1
     - -29.0 %
     - 1.58
     - 64.2 / 73.1 / 94.1
     - 0.375 / 0.42

Every locked row holds at every crossing. Two results miss the project's own goals:

- At ff_hot_high the search ends at code 0, the end of the range, and the crossing table marks it
  missed. The filter reads 10.21 MHz there. By the replica's own time constant in its last window
  (``replica_tau_ns``, 101.1 ns at code 1) the trip lies at code 0.7, so code 0 is the right answer
  and not a clipped one, but no margin is left below it. The needed codes run from about 0.7
  (ff_hot_high) to 30.5 (ss_cold_low), nearly the whole array, so centring alone cannot give a step
  of margin at both ends, and the array's span is fixed by the half-step limit. The two extremes
  that the CI corners miss, ss_hot_high and ff_cold_low, keep every sample off codes 0 and 31.
  Every locked row holds there, so nothing of the specification is unmet, and the item
  ``trim_range_end`` was taken off ``signoff/pending``. A part that ends at code 0 or 31 is instead
  checked with a tone before its fuses are blown (tester procedure, section "Codes at the ends of
  the range"), and the datasheet gives the needed codes over the crossings.
- The comparator's flip point is 1.5 mV at ff_cold_low and ss_cold_low, against 0.75 mV at the CI
  corners. One code step is about 14 mV at the comparator, so the flip point alone moves no code.
  On the moving ramp, though, the last decision at ss_cold_low dropped the bit of code 29 while the
  replica's output had passed the reference by 2.7 % (``replica_tau_ns`` 97.4 ns in a 100 ns
  window), and at ff_cold_low by 1.0 %. That lag of the decision is the largest part of
  ``trim_corner_spread`` (``doc/matching.rst``).

Every crossing ends at the same code as in the earlier pass, which ran on the schematic opamp with
the replica resistor at 5.75 R0 (ff_hot_high then read 10.33 MHz at code 0).

Input common mode
-----------------

At ss_cold, with the input common mode moved from 0.75 V, the figures read:

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Code / bandwidth (MHz)
     - IM3 (dBc)
     - Loop / first / second common-mode margin (deg)
   * - 0.70 V
     - 3 / 10.15
     - -81.0
     - 62.5 / 70.0 / 72.7 at worst
   * - 0.80 V
     - 3 / 10.15
     - -81.0
     - 62.5 / 70.0 / 72.7 at worst

The headroom of every tail, V_DS - V_DSAT from ``headroom`` with ``--schematic``, is in mV:

.. list-table::
   :header-rows: 1

   * - Tail
     - INT1 at 0.70 V
     - INT1 at 0.80 V
     - INT2, INT3 and SUM
   * - XMT1 (first stage)
     - 276
     - 230
     - 253
   * - XMT2 (feedforward pair)
     - 185
     - 137
     - 161
   * - XMT4 (second-stage pair)
     - 176
     - 176
     - 176
   * - XMT3 (first common-mode amplifier)
     - 595
     - 595
     - 595
   * - XMT5 (output common-mode amplifier)
     - 223
     - 223
     - 223

Every tail stays in saturation. The least headroom is the feedforward pair's tail in INT1 with a
0.80 V input common mode, because INT1's summing node sits halfway between the input and output
common modes.
