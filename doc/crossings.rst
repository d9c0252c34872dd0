Crossings
=========

The CI corners pair slow transistors with high passives at -40 C and fast transistors with low
passives at 85 C. The crossings below run the other combinations that the supply, temperature and
process ranges allow, once, outside CI. Each block's shortest bench runs at each crossing: the trim
bench for the filter, replica and logic in both modes (it takes the 5 MHz AC at the searched code),
``mode_change`` for the second capacitor bank, ``startup`` for the bias cell, ``standby`` and
``wake`` for the power-down, ``opamp_loops`` for the opamp and ``comparator`` for the comparator. The two input common-mode cases add ``im3``,
``stability``, ``stability_half`` and ``headroom``.

You run them with ``make crossings``, which writes a copy of the configuration and of the limits
under ``build/crossings/`` with the extra corners, never touching the locked file, and collects every
figure into ``build/crossings/results.csv``. Each run's exact ``signoff sim`` line is the first line of
its log in ``build/crossings/logs/``. The script exits non-zero only when a run crashed. A figure
that a bench could not make is listed as a failure.

The pass recorded here ran on the circuits and benches of 6eaf4bd, those of the CI run: en low
powers the macro down, the 5 MHz mode runs the filter opamps at half bias with their reference
resistor doubled, and a second lead capacitor of three quarters of the first joins each integrator
input in that mode. Every leaf block but the resistors and the switch drivers is drawn and
simulated through its extracted netlist, except in ``headroom``, which reads the schematic's device
names and runs with ``--schematic``. ``make crossings`` took 39.4 minutes on 2026-12-25 at 2 cores a
run, beside other runs; the trim bench's mismatch samples search the trim branch alone. Each
crossing also runs ``standby`` and ``wake`` for the power-down.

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
     - 38.8
     - -20.4 %
     - 1.42
     - 68.2 / 70.6 / 91.9
     - 0 / 6.01
   * - ff_hot at 1.7 V
     - 25
     - 10.11
     - 40.9
     - +34.5 %
     - 0.92
     - 66.2 / 76.3 / 77.8
     - 0 / 4.46
   * - ss_hot_high
     - 2
     - 9.96
     - 39.0
     - -24.7 %
     - 1.47
     - 64.0 / 70.9 / 92.5
     - 0 / 6.74
   * - ss_hot_high, 8 samples
     - 2
     - 9.90 to 10.00
     - 38.8 to 39.4
     - -
     - -
     - -
     - -
   * - ff_cold_low
     - 29
     - 9.99
     - 43.4
     - +41.9 %
     - 1.04
     - 69.3 / 68.5 / 88.3
     - 0 / 3.94
   * - ff_cold_low, 8 samples
     - 29
     - 9.96 to 10.02
     - 43.0 to 43.6
     - -
     - -
     - -
     - -
   * - ss_cold_low
     - 30
     - 10.00
     - 43.3
     - +44.5 %
     - 1.35
     - 71.2 / 68.3 / 84.8
     - 0 / 5.92
   * - ff_hot_high
     - 0, end of range
     - 10.16
     - 36.4
     - -28.2 %
     - 1.08
     - 64.4 / 73.0 / 94.5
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
     - 4.93
     - 0.502
     - 40.1
     - 0.59 / 0.52
     - 0.0084; 185
   * - ff_hot at 1.7 V
     - 5.04
     - 0.499
     - 41.5
     - 0.67 / 0.63
     - 0.00029; 171
   * - ss_hot_high
     - 4.96
     - 0.498
     - 40.2
     - 0.44 / 0.42
     - 0.019; 187
   * - ss_hot_high, 8 samples (2 for the mode change)
     - 4.94 to 4.98
     - 0.497 to 0.499
     - 39.9 to 40.5
     - 0.42 to 0.49 / 0.41 to 0.49
     - 0.019; 186
   * - ff_cold_low
     - 5.02
     - 0.502
     - 43.6
     - 0.51 / 0.56
     - 0.00028; 181
   * - ff_cold_low, 8 samples (2 for the mode change)
     - 5.00 to 5.03
     - 0.501 to 0.502
     - 43.2 to 44.1
     - 0.46 to 0.56 / 0.51 to 0.60
     - 0.00027; 182
   * - ss_cold_low
     - 5.03
     - 0.503
     - 43.1
     - 0.52 / 0.59
     - 0.0003; 180
   * - ff_hot_high
     - 5.06
     - 0.498
     - 36.8
     - 0.54 / 0.63
     - 0.0095; 166

Power-down from the working filter (``standby``, the current 10 us after en falls) and wake-up
(``wake``, 300 mV of differential DC at the input, each mode from power-down, iref driven by an
ideal 10 uA source; the wake-up with 5 pF on iref, ``wake_iref``, runs at the CI corners only):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Standby supply (uA)
     - iref pin (mV)
     - Outputs from 1 us after en falls (mV)
     - Wake-up, differential / common mode within 10 mV, 10 MHz mode (ns)
     - The same, 5 MHz mode (ns)
     - Largest error 2 us after en rises (mV)
   * - ss_cold
     - 0.00869
     - 7.9
     - 9.5
     - 649 / 471
     - 1170 / 795
     - 0.041
   * - ff_hot at 1.7 V
     - 1.22
     - 8.9
     - 13.4
     - 469 / 363
     - 712 / 575
     - 6.5e-05
   * - ss_hot_high
     - 0.0461
     - 11.9
     - 13.5
     - 521 / 398
     - 933 / 648
     - 0.018
   * - ff_cold_low
     - 0.0109
     - 6.1
     - 9.7
     - 527 / 454
     - 932 / 746
     - 0.00016
   * - ss_cold_low
     - 0.00649
     - 7.9
     - 12.7
     - 589 / 470
     - 983 / 795
     - 0.00022
   * - ff_hot_high
     - 1.59
     - 8.1
     - 9.1
     - 456 / 373
     - 906 / 607
     - 0.0089

Every row that these benches judge holds at every crossing, in both modes, with one reading that
needs its corner: the standby current's 1 uA limit is set at tt, and the two hot crossings read 1.22
and 1.59 uA against it, inside the 10 uA that holds at ff_hot. The comparator's output rests within
0.001 mV of a rail in power-down at every crossing. Two results miss the project's own goals:

- The searched codes reach both ends of the array. At ff_hot_high the search ends at code 0, and
  the crossing table marks it missed; the filter reads 10.17 MHz there, 5.06 MHz in the 5 MHz mode.
  ss_cold_low searches code 30, where a part can also end at code 31. The replica's trip was not
  measured on these circuits, so the margin to either end is not known. It stands in
  ``signoff/pending`` as ``crossing_code_ends``.
- The trip's spread, 4.02 % over every corner (``make trip``), is above the goal of 0.3 %; it stands
  in ``signoff/pending`` as ``trim_corner_spread``.

On the design before (the circuits of 3888695, with the replica's 2.5 fixed units) two crossings
ended at code 0 and the array ran out at ff_hot_high, where the filter read 9.62 MHz. A part that
ends at code 0 or 31 is checked with a tone before its fuses are blown (tester procedure, section
"Codes at the ends of the range").

The comparator's flip point reads 0 mV at every crossing, and its decision delay 3.8 to 6.7 ns (the
drawn comparator). Its lag on the ramp is 0.21 to 0.72 % of the window at every corner (``make
trip``, ``doc/matching.rst``). The reference's dip after each strobe reads 66 to 119 mV over the
crossings and their samples, with at least 137 ns left before the next window once it is back
within 0.1 %.

The first pass of this record, with the second lead capacitor equal to the first, read 0.74 dB of 5 MHz ripple at ff_hot_high, over the project's 0.7 dB, which led to the three
quarter lead ("Design failures"), and its ff_cold_low sample 4 stopped on a record with repeated time
points, since fixed.

Input common mode
-----------------

At ss_cold, with the input common mode moved from 0.75 V, the figures read:

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Code / bandwidth (MHz)
     - IM3 (dBc)
     - Loop / first / second common-mode margin (deg), 10 MHz mode
     - The same, 5 MHz mode at half bias
   * - 0.70 V
     - 4 / 9.83
     - -83.6
     - 49.8 / 70.7 / 82.0 at worst
     - 65.2 / 73.2 / 78.5 at worst
   * - 0.80 V
     - 4 / 9.83
     - -83.7
     - 49.8 / 70.3 / 82.0 at worst
     - 65.2 / 73.2 / 78.5 at worst

The margins are the least of ``stability`` and ``stability_half`` (codes 0 and 31) and
``opamp_loops``. The 10 MHz mode's loop margin of 49.8 degrees is the replica held at reset, a
follower through its storage capacitors, whose inputs do not see the macro's input common mode.
With the 5 MHz mode at full bias (the pass on e4e2eba) the same margins read 62.7 / 70.5 / 85.0 at
worst.

The headroom of every tail, V_DS - V_DSAT from ``headroom`` with ``--schematic``, in mV, in the
10 MHz mode and, after the slash, in the 5 MHz mode at half bias:

.. list-table::
   :header-rows: 1

   * - Tail
     - INT1 at 0.70 V
     - INT1 at 0.80 V
     - INT2, INT3 and SUM
   * - XMT1 (first stage)
     - 276 / 331
     - 229 / 284
     - 253 / 308
   * - XMT2 (feedforward pair)
     - 190 / 250
     - 143 / 203
     - 167 / 227
   * - XMT4 (second-stage pair)
     - 201 / 212
     - 201 / 212
     - 201 / 212
   * - XMT3 (first common-mode amplifier)
     - 603 / 656
     - 603 / 656
     - 603 / 656
   * - XMT5 (output common-mode amplifier)
     - 224 / 281
     - 224 / 281
     - 224 / 281

Every tail stays in saturation in both modes. The least headroom is the feedforward pair's tail in
INT1 with a 0.80 V input common mode, because INT1's summing node sits halfway between the input
and output common modes. At half bias every vdsat falls, and the second-stage tail keeps its
headroom because its reference resistor doubles with the mode: without that, its 0.2 V reference
would fall to 0.1 V. ``make headroom`` at 0.75 V reads 166.3 mV at least in the 10 MHz mode and
212.1 mV in the 5 MHz mode.
