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

The pass recorded here ran with the circuits and benches of e4e2eba, those of the CI run: the
replica stores its opamp's offset at reset, has no fixed units and 23.556 segments in its resistor,
and the unit segment is 9.05 um long, so the code map sits in the middle of the array. Every leaf
block but the resistors and the switch drivers is drawn and simulated through its extracted netlist,
except in ``headroom``, which reads the schematic's device names and runs with ``--schematic``.
``make crossings`` took 27.2 minutes on 2026-12-25 at 2 cores a run; the trim bench's
mismatch samples search the trim branch alone.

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
     - 4
     - 9.83
     - 38.7
     - -20.4 %
     - 1.50
     - 68.2 / 70.6 / 91.5
     - 0 / 6.01
   * - ff_hot at 1.7 V
     - 25
     - 10.11
     - 40.8
     - +34.6 %
     - 1.18
     - 66.1 / 76.3 / 76.6
     - 0 / 4.46
   * - ss_hot_high
     - 2
     - 9.96
     - 39.0
     - -24.7 %
     - 1.54
     - 64.0 / 70.9 / 92.0
     - 0 / 6.74
   * - ss_hot_high, 8 samples
     - 2
     - 9.94 to 9.99
     - 38.7 to 39.6
     - -
     - -
     - -
     - -
   * - ff_cold_low
     - 29
     - 9.99
     - 43.4
     - +42.0 %
     - 1.04
     - 69.3 / 68.5 / 87.5
     - 0 / 3.94
   * - ff_cold_low, 8 samples
     - 29
     - 9.97 to 10.01
     - 43.1 to 43.7
     - -
     - -
     - -
     - -
   * - ss_cold_low
     - 30
     - 10.00
     - 43.3
     - +44.5 %
     - 1.34
     - 71.1 / 68.3 / 84.2
     - 0 / 5.92
   * - ff_hot_high
     - 0, end of range
     - 10.20
     - 36.0
     - -28.0 %
     - 1.46
     - 64.2 / 73.1 / 94.1
     - 0 / 3.79

The 5 MHz mode, at the code of the same search, and the mode-change bench (300 mV of differential
DC at the input, codes 0 and 31):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bandwidth (MHz)
     - Ratio to the 10 MHz mode
     - Attenuation at 10 MHz (dB)
     - Ripple, 10 / 5 MHz mode (dB)
     - Differential output 2 us after half_bw changes (mV), and its peak excursion
   * - ss_cold
     - 4.97
     - 0.506
     - 40.7
     - 0.60 / 0.54
     - 0.0098; 187
   * - ff_hot at 1.7 V
     - 5.06
     - 0.500
     - 42.1
     - 0.67 / 0.44
     - 0.0004; 178
   * - ss_hot_high
     - 4.99
     - 0.501
     - 40.5
     - 0.45 / 0.53
     - 0.021; 190
   * - ss_hot_high, 8 samples (2 for the mode change)
     - 4.98 to 5.00
     - 0.500 to 0.502
     - 40.3 to 41.0
     - 0.41 to 0.48 / 0.49 to 0.56
     - 0.021; 191
   * - ff_cold_low
     - 5.03
     - 0.503
     - 43.3
     - 0.52 / 0.47
     - 0.0015; 184
   * - ff_cold_low, 8 samples (2 for the mode change)
     - 5.01 to 5.03
     - 0.502 to 0.503
     - 42.9 to 43.9
     - 0.49 to 0.58 / 0.44 to 0.48
     - 0.0008; 186
   * - ss_cold_low
     - 5.03
     - 0.503
     - 43.3
     - 0.52 / 0.47
     - 0.0001; 183
   * - ff_hot_high
     - 5.13
     - 0.503
     - 36.1
     - 0.53 / 0.67
     - 0.013; 173

Every row that these benches judge holds at every crossing, in both modes. Two results miss the
project's own goals:

- At ff_hot_high the search ends at code 0, the end of the range, and the crossing table marks it
  missed. The array does not run out there: the replica's trip lies 0.73 of a code above code 0
  (``trip_window_ns`` 97.45, ``make trip``), and the filter reads 10.20 MHz, 5.13 MHz in the 5 MHz
  mode. The codes that the corners and crossings need run from 0.73 (ff_hot_high) to 30.73
  (ss_cold_low) in the trip's continuous code, so the array's 32 codes hold them with about a
  quarter of a code to spare at each end and no whole code; ss_cold_low searches code 30. It stands
  in ``signoff/pending`` as ``crossing_code_ends``.
- The trip's spread, 4.02 % over every corner (``make trip``), is above the goal of 0.3 %; it stands
  in ``signoff/pending`` as ``trim_corner_spread``.

On the design before (the circuits of 3888695, with the replica's 2.5 fixed units) two crossings
ended at code 0 and the array ran out at ff_hot_high, where the filter read 9.62 MHz. A part that
ends at code 0 or 31 is checked with a tone before its fuses are blown (tester procedure, section
"Codes at the ends of the range").

The comparator's flip point reads 0 mV at every crossing, and its decision delay 3.8 to 6.7 ns (the
drawn comparator; the pass before read 0.9 to 1.5 ns on its schematic). Its lag on the ramp is 0.21
to 0.72 % of the window at every corner (``make trip``, ``doc/matching.rst``). The reference's dip
after each strobe reads 69 to 121 mV over the crossings and their samples, with at least 136 ns left before the next
window once it is back within 0.1 %.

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
     - 4 / 9.83
     - -83.9
     - 49.8 / 70.7 / 81.9 at worst
     - 62.7 / 70.5 / 85.0 at worst
   * - 0.80 V
     - 4 / 9.83
     - -84.1
     - 49.8 / 70.3 / 81.9 at worst
     - 62.7 / 70.4 / 85.0 at worst

The margins are the least of ``stability`` and ``stability_half`` (codes 0 and 31) and
``opamp_loops``. The 10 MHz mode's loop margin of 49.8 degrees is the replica held at reset, a
follower through its storage capacitors, whose inputs do not see the macro's input common mode; the
filter's own loops read 63.4 degrees at worst at both input levels, as at 0.75 V (CI). The pass
before, without offset storage, read 63.0 there.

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
