Crossings
=========

The CI corners pair slow transistors with high passives at -40 C and fast transistors with low
passives at 85 C. The crossings below run the other combinations that the supply, temperature and
process ranges allow, once, outside CI. Each block's shortest bench runs at each crossing: the trim
bench for the filter, replica and logic in both modes (it takes the 5 MHz AC at the searched code),
``mode_change`` for the second capacitor bank, ``startup`` for the bias cell, ``opamp_loops`` for
the opamp and ``comparator`` for the comparator. The two input common-mode cases add ``im3``,
``stability``, ``stability_half`` and ``headroom``.

You run them with ``make crossings``, which writes a copy of the configuration and of the limits
under ``build/crossings/`` with the extra corners, never touching the locked file, and collects every
figure into ``build/crossings/results.csv``. Each run's exact ``signoff sim`` line is the first line of
its log in ``build/crossings/logs/``. The script exits non-zero only when a run crashed. A figure
that a bench could not make is listed as a failure.

The pass recorded here ran on fafe36a, whose circuits are those of 3888695: the 5 MHz mode's second
bank, the lead capacitors and the replica's 2.5 fixed units. The drawn opamp is simulated through
its merged extracted netlist (``doc/layout.rst``) in every bench except ``headroom``, which reads the
schematic's device names and runs with ``--schematic``. ``make crossings`` took 36.8 minutes on
2026-12-24 at 2 cores a run, beside other runs on the same machine.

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
     - 2
     - 9.91
     - 37.6
     - -24.9 %
     - 1.39
     - 68.2 / 70.6 / 91.5
     - 0 / 1.35
   * - ff_hot at 1.7 V
     - 23
     - 10.10
     - 41.4
     - +29.1 %
     - 1.25
     - 66.1 / 76.3 / 76.6
     - 0 / 1.07
   * - ss_hot_high
     - 0, end of range
     - 10.08
     - 37.2
     - -29.0 %
     - 1.65
     - 64.0 / 70.9 / 92.0
     - 0 / 1.53
   * - ss_hot_high, 8 samples
     - 0
     - 10.05 to 10.13
     - 36.8 to 37.2
     - -
     - -
     - -
     - -
   * - ff_cold_low
     - 27
     - 9.93
     - 44.4
     - +36.2 %
     - 1.02
     - 69.3 / 68.5 / 87.5
     - 0 / 0.89
   * - ff_cold_low, 8 samples
     - 27 to 28
     - 9.72 to 9.97
     - 44.0 to 48.9
     - -
     - -
     - -
     - -
   * - ss_cold_low
     - 28
     - 9.93
     - 44.3
     - +38.8 %
     - 1.32
     - 71.1 / 68.3 / 84.2
     - 0 / 1.29
   * - ff_hot_high
     - 0, end of range
     - 9.62
     - 44.4
     - -32.1 %
     - 1.60
     - 64.2 / 73.1 / 94.1
     - 0 / 0.97

The 5 MHz mode, at the code of the same search:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bandwidth (MHz)
     - Ratio to the 10 MHz mode
     - Attenuation at 10 MHz (dB)
     - Ripple, 10 / 5 MHz mode (dB)
     - Outputs 2 us after half_bw changes (mV)
   * - ss_cold
     - 5.03
     - 0.507
     - 39.1
     - 0.61 / 0.58
     - under 0.001
   * - ff_hot at 1.7 V
     - 5.05
     - 0.500
     - 42.3
     - 0.63 / 0.44
     - under 0.001
   * - ss_hot_high
     - 5.06
     - 0.502
     - 38.2
     - 0.48 / 0.56
     - under 0.001
   * - ss_hot_high, 8 samples
     - 5.05 to 5.08
     - 0.502 to 0.503
     - 37.9 to 38.3
     - 0.45 to 0.54 / 0.54 to 0.59
     - -
   * - ff_cold_low
     - 5.00
     - 0.503
     - 44.6
     - 0.49 / 0.47
     - under 0.001
   * - ff_cold_low, 8 samples
     - 4.90 to 5.02
     - 0.503 to 0.504
     - 44.1 to 49.4
     - 0.46 to 0.53 / 0.46 to 0.49
     - -
   * - ss_cold_low
     - 4.99
     - 0.503
     - 44.6
     - 0.50 / 0.47
     - under 0.001
   * - ff_hot_high
     - 4.86
     - 0.505
     - 43.7
     - 0.60 / 0.68
     - under 0.001

Every row that these benches judge holds at every crossing, in both modes. Two results miss the
project's own goals:

- At ss_hot_high and at ff_hot_high the search ends at code 0, the end of the range, and the
  crossing table marks both missed. ss_hot_high reads 10.08 MHz (every sample at code 0, 10.05 to
  10.13 MHz). At ff_hot_high the array runs out: the replica's time constant at code 0 is 4.9 %
  longer than the window (``trip_window_ns`` 104.9, ``make trip``), so the filter reads 9.62 MHz,
  inside the bandwidth limit by 2.3 %, and 4.86 MHz in the 5 MHz mode. The needed codes now run
  from about -2 (ff_hot_high) to 28 (ss_cold_low and ff_cold_low), so the array's 32 codes would
  cover them only if they were centred about 2 codes higher. The replica's 2.5 fixed units, which
  hold the trip over the CI corners ("Matching and the trim's error budget", section "Decision lag"), moved the
  needed codes down by about that much at the slow end. Before them ff_hot_high ended at code 0
  with its trip at code 0.4 and 10.21 MHz.
- The trip's spread over the crossings, 4.05 % (``make trip``), is above the goal of 0.3 %.

Both stand in ``signoff/pending`` as ``trim_corner_spread``. A part that ends at code 0 or 31 is
checked with a tone before its fuses are blown (tester procedure, section "Codes at the ends of the
range").

The comparator's flip point reads 0 mV at every crossing. Its lag on the ramp is under 0.1 % of the
window at every corner (``make trip``, ``doc/matching.rst``).

Input common mode
-----------------

At ss_cold, with the input common mode moved from 0.75 V, the figures read:

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Code / bandwidth (MHz)
     - IM3 (dBc)
     - Loop / first / second common-mode margin (deg), 10 MHz mode
     - The same, 5 MHz mode
   * - 0.70 V
     - 2 / 9.91
     - -81.6
     - 63.0 / 70.7 / 80.6 at worst
     - 62.4 / 70.5 / 85.0 at worst
   * - 0.80 V
     - 2 / 9.91
     - -81.7
     - 63.0 / 70.3 / 80.6 at worst
     - 62.4 / 70.5 / 85.0 at worst

The margins are the least of ``stability`` and ``stability_half`` (codes 0 and 31) and
``opamp_loops``.

The headroom of every tail, V_DS - V_DSAT from ``headroom`` with ``--schematic``, is in mV:

.. list-table::
   :header-rows: 1

   * - Tail
     - INT1 at 0.70 V
     - INT1 at 0.80 V
     - INT2, INT3 and SUM
   * - XMT1 (first stage)
     - 275
     - 229
     - 253
   * - XMT2 (feedforward pair)
     - 189
     - 142
     - 166
   * - XMT4 (second-stage pair)
     - 199
     - 199
     - 199
   * - XMT3 (first common-mode amplifier)
     - 605
     - 605
     - 605
   * - XMT5 (output common-mode amplifier)
     - 223
     - 223
     - 223

Every tail stays in saturation. The least headroom is the feedforward pair's tail in INT1 with a
0.80 V input common mode, because INT1's summing node sits halfway between the input and output
common modes.
