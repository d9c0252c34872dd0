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

Note that the pass recorded here ran on the schematic (the opamp had no layout key yet) and before
the replica resistor was shortened from 5.75 to 5.6875 R0, which moves every searched code up by
about half a step and the trimmed bandwidth down by about 1 %. The pass on the final design with the
extracted opamp has not been run. It stands in ``signoff/pending``.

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

Figures are from ``make crossings`` on the schematic. Margins are from ``opamp_loops`` (loop, first
and second common-mode loop), and the comparator's flip point and delay from ``comparator``.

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
     - 10.21
     - 39.2
     - -21.2 %
     - 0.26
     - 67.7 / 69.6 / 84.7
     - 0.75 / 0.74
   * - ff_hot at 1.7 V
     - 25
     - 10.03
     - 39.5
     - +34.4 %
     - 0.78
     - 64.3 / 73.1 / 77.0
     - 0.75 / 0.48
   * - ss_hot_high
     - 2
     - 10.02
     - 37.4
     - -25.6 %
     - 0.87
     - 62.7 / 69.7 / 84.4
     - 0.375 / 0.83
   * - ss_hot_high, 8 samples
     - 1 to 2
     - 9.98 to 10.37
     - 35.5 to 37.8
     -
     -
     -
     -
   * - ff_cold_low
     - 28
     - 10.07
     - 42.3
     - +42.4 %
     - 0.006
     - 68.4 / 67.4 / 77.8
     - 1.5 / 0.46
   * - ff_cold_low, 8 samples
     - 28 to 29
     - 9.87 to 10.07
     - 42.0 to 44.0
     -
     -
     -
     -
   * - ss_cold_low
     - 28
     - 10.24
     - 40.7
     - +44.9 %
     - 0.18
     - 70.5 / 67.4 / 76.1
     - 1.5 / 0.99
   * - ff_hot_high
     - 0, end of range
     - 10.33
     - 35.2
     - -28.4 %
     - 1.32
     - 62.4 / 71.5 / 87.8
     - 0.375 / 0.42

Every locked row holds at every crossing. Two results are misses of the project's own goals:

- At ff_hot_high the search ends at code 0. The filter still reads 10.33 MHz, because code 0 is only
  about one step short of what that corner needs, but the range has no margin there. The needed
  codes run from about -1 (ff_hot_high) to 29 (ff_cold_low), which is nearly the whole array, so
  centring alone cannot give a step of margin at both ends. The array's span is fixed by the
  half-step limit. The trip also depends on the transistor corner (ss_hot_high and ff_hot_high have
  the same RC but end two codes apart), and that dependence is the open item
  ``trim_corner_spread``. The two extremes that the CI corners miss, ss_hot_high and ff_cold_low,
  keep every sample off codes 0 and 31.
- The comparator's flip point is 1.5 mV at ff_cold_low and ss_cold_low, against 0.75 mV at the CI
  corners. One code step is about 14 mV at the comparator, so this moves no code.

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
     - 3 / 10.21
     - -83.4
     - 62.1 / 69.3 / 72.6 at worst
   * - 0.80 V
     - 3 / 10.21
     - -83.4
     - 62.1 / 69.3 / 72.6 at worst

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
