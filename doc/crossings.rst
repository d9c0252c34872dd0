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

The pass recorded here ran on the present design, after the comparator and the replica's reset
gates were mended and the replica's resistor re-centred (``doc/matching.rst``, section "Decision
lag"). The drawn opamp is simulated through its merged extracted netlist (``doc/layout.rst``) in
every bench except ``headroom``, which reads the schematic's device names and runs with
``--schematic``. ``make crossings`` took 27.2 minutes (46 CPU minutes) on 2026-12-24, beside other
runs on the same machine.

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
     - 0 / 1.35
   * - ff_hot at 1.7 V
     - 25
     - 9.98
     - 37.7
     - +33.7 %
     - 1.22
     - 66.1 / 76.3 / 76.6
     - 0 / 1.07
   * - ss_hot_high
     - 1
     - 10.31
     - 34.5
     - -26.1 %
     - 1.60
     - 64.0 / 70.9 / 92.0
     - 0 / 1.53
   * - ss_hot_high, 8 samples
     - 1 to 2
     - 10.00 to 10.35
     - 34.1 to 35.2
     - -
     - -
     - -
     - -
   * - ff_cold_low
     - 29
     - 9.83
     - 41.4
     - +41.6 %
     - 1.02
     - 69.3 / 68.5 / 87.5
     - 0 / 0.89
   * - ff_cold_low, 8 samples
     - 28 to 29
     - 9.83 to 10.06
     - 40.4 to 42.0
     - -
     - -
     - -
     - -
   * - ss_cold_low
     - 30
     - 9.83
     - 41.8
     - +44.1 %
     - 1.32
     - 71.1 / 68.3 / 84.2
     - 0 / 1.29
   * - ff_hot_high
     - 0, end of range
     - 10.21
     - 34.1
     - -29.0 %
     - 1.58
     - 64.2 / 73.1 / 94.1
     - 0 / 0.97

Every locked row holds at every crossing. One result misses the project's own goals:

- At ff_hot_high the search ends at code 0, the end of the range, and the crossing table marks it
  missed. The filter reads 10.21 MHz there. By the replica's own time constant in its last window
  (``replica_tau_ns``, 102.2 ns at code 1) the trip lies at code 0.4, so code 0 is the right answer
  and not a clipped one, but no margin is left below it. The needed codes run from about 0.4
  (ff_hot_high) to 30.0 (ss_cold_low, 101.7 ns at code 31), nearly the whole array, so centring
  alone cannot give a step of margin at both ends, and the array's span is fixed by the half-step
  limit. The two extremes that the CI corners miss, ss_hot_high and ff_cold_low, keep every sample
  off codes 0 and 31. Every locked row holds there, so nothing of the specification is unmet. A
  part that ends at code 0 or 31 is instead checked with a tone before its fuses are blown (tester
  procedure, section "Codes at the ends of the range"), and the datasheet gives the needed codes
  over the crossings.

The comparator's flip point reads 0 mV at every crossing, where the first comparator read 1.5 mV
at ff_cold_low and ss_cold_low and dropped a bit on the moving ramp there. Its lag on the ramp is
now under 0.11 % of the window at every corner (``make trip``, ``doc/matching.rst``). The trip's
remaining spread over the crossings, 3.97 %, stands in ``signoff/pending`` as
``trim_corner_spread``.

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
