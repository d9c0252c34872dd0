Matching and the trim's error budget
====================================

The search trims the filter against the replica integrator, so every error of the replica's trip
moves the trimmed bandwidth. The largest random term is the replica opamp's offset. The reset
leaves the opamp's offset on the output, and the integrated current is (vref + Vos)/R, so the trip
moves by 2·Vos/vref, which is 0.5 % per mV with the 0.4 V reference.

Opamp offset
------------

The table gives each first-stage pair's share of the opamp's input-referred offset. The pair's
threshold sigma comes from the kit's matching constant (``sw_mm_vth0`` in the kit's global model
file, in V um, divided by the root of W·L and multiplied by the root of 2 for a pair), and it is
referred to the input by the ratio of the pair's gm to the input pair's gm at the operating point.
The second stage and the common-mode loops are left out, because the first stage's gain divides
their share.

You can remake the table with ``make offset-budget``, which runs
``signoff sim signoff/lowpass.toml offset_budget --corner tt --schematic``. The same command runs
40 fixed-seed mismatch samples of the opamp alone, as an inverting amplifier of gain -1, and reads
the offset from the output difference. Its figures are from the schematic at tt; the "now" column
was remade on 2026-12-23 on the final opamp.

.. list-table::
   :header-rows: 1

   * - Pair
     - Device
     - Before: W/L (um)
     - gm ratio
     - sigma (mV)
     - Now: W/L (um)
     - gm ratio
     - sigma (mV)
   * - input pair (XM1)
     - pfet_01v8_lvt
     - 136/0.5
     - 1.00
     - 1.87
     - 480/0.5
     - 1.00
     - 0.99
   * - fixed load (XML1)
     - nfet_01v8_lvt
     - 18/1
     - 0.58
     - 1.06
     - 6/2
     - 0.10
     - 0.22
   * - controlled load (XMC1)
     - nfet_01v8_lvt
     - 24/1
     - 1.03
     - 1.63
     - 96/3
     - 0.99
     - 0.45
   * - bleed source (XMBL1)
     - pfet_01v8
     - 64/0.5
     - 0.73
     - 1.07
     - 128/1
     - 0.37
     - 0.27
   * - sum in power
     -
     -
     -
     - 2.90
     -
     -
     - 1.14
   * - 40 samples
     -
     -
     -
     - 2.12
     -
     -
     - 0.91

The samples read 20 to 27 % below the sum. The kit's constant is given for the
difference of two devices with a root of 2, and how the threshold error splits between the
finger's sides is not modelled, so the table is taken as an upper bound. The "before" column was
made by the same command on the opamp as it stood at the first whole circuit.

The input pair's constant (10.9 mV um) is twice that of the other devices, so its area was raised
first. The pfet_01v8 has half the constant but a threshold near 1.0 V, which leaves no tail headroom
at a 0.75 V input common mode. The loads were made longer and the fixed load and bleed source
carry less current, which lowers both their sigma and their gm ratio. The bleed source still sinks
three times what the fixed load takes at every corner, which keeps the first stage from locking up
with a high input common mode.

Trim error budget
-----------------

The trimmed bandwidth's error has four parts. The table gives each with the figure measured for
it and the run that made it.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure
     - Source
   * - Half step of the code
     - 1.75 % at code 0, 1.23 % at code 12, 0.84 % at code 31
     - arithmetic, 0.5 unit over 28.5 + code units
   * - Spread over corners, searched at each corner
     - 10.15 MHz at ss_cold, 10.06 at tt, 9.96 at ff_hot, so +1.5 % to -0.4 %
     - trim bench, CI, extracted opamp
   * - The same at the crossings
     - 9.83 MHz (ff_cold_low and ss_cold_low) to 10.31 MHz (ss_hot_high)
     - ``make crossings`` (``doc/crossings.rst``)
   * - Mismatch at tt
     - sigma 0.76 %; mean 10.04 MHz, mean - 3 sigma 9.81 MHz (-1.9 %), mean + 3 sigma
       10.27 MHz (+2.7 %); codes 12 and 13
     - ``make mismatch``, 30 samples, extracted opamp, 18.0 minutes on 2 cores (35 CPU minutes)
   * - Mismatch at tt, 8 samples
     - 9.85 to 10.10 MHz
     - row ``bandwidth_mismatch``, CI
   * - Mismatch at ss_cold and ff_hot, 8 samples each
     - 9.87 to 10.19 MHz (ss_cold, codes 3 and 4), 9.96 to 10.20 MHz (ff_hot, codes 24 and 25)
     - row ``bandwidth_mismatch_corners``, CI
   * - Drift after one trim at 27 C
     - +2.5 % at -40 C and -3.2 % at 85 C, at tt
     - ``make drift``, code searched on transistors, bandwidth on the fitted model

The 30 samples at tt lie within -1.9 % and +2.7 % at 3 sigma, inside the goal of 4 %. The spread
over corners includes the half step, because each corner lands on a different code: ss_cold needs
code 3, where the step is largest, and its sample that lands on code 4 reads 9.87 MHz.

Trip over corners
-----------------

The search keeps a bit when the comparator says that the replica's output has passed the
reference at the strobe. Without the code's steps it would therefore trim each corner to the
bandwidth that the filter has where the replica trips exactly at the end of the window. The trip
bench (``benches/trip.py``) measures that point with the replica, the bias cell and the comparator
as transistors. It runs the search, takes the filter's bandwidth at the searched code by AC, and then
holds the replica at that code while the strobe is swept around the window in three passes of 4 ns,
0.5 ns and 0.05 ns steps. Each sweep begins with a window far below the trip, so every window that
counts follows a low decision. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``trip_window_ns``
     - window at which the decision turns from low to high
   * - ``crossing_ns``
     - time after the release at which the replica's output passes the reference
   * - ``lag_pct``
     - the difference of the two, in per cent of the 100 ns window
   * - ``release_mv``
     - the replica's differential output just before its reset opens
   * - ``trip_bw_mhz``
     - the filter's bandwidth with its capacitance where the whole chain trips, bw·(28.5 + code)·T*/((28 + code)·T)
   * - ``replica_trip_bw_mhz``
     - the same at the replica's crossing, which leaves out the comparator

``make trip`` runs the bench at the three CI corners and the five crossings of ``doc/crossings.rst``
and prints the spread of each trip figure, (highest - lowest) over the mean. The table is from
``make trip TRIP_JOBS=6`` on the present design, 11.1 minutes on 6 cores (46 CPU minutes), extracted
opamp:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Bandwidth at the code (MHz)
     - ``lag_pct``
     - ``release_mv``
     - ``trip_bw_mhz``
   * - tt
     - 12
     - 10.06
     - 0.034
     - 0.46
     - 10.03
   * - ss_cold
     - 3
     - 10.15
     - 0.009
     - 0.79
     - 10.04
   * - ff_hot
     - 25
     - 9.96
     - 0.013
     - 0.33
     - 10.04
   * - ff_hot at 1.7 V
     - 25
     - 9.98
     - -0.013
     - 0.55
     - 10.04
   * - ss_hot_high
     - 1
     - 10.31
     - -0.100
     - 0.94
     - 10.17
   * - ff_cold_low
     - 29
     - 9.83
     - 0.013
     - 0.39
     - 9.91
   * - ss_cold_low
     - 30
     - 9.83
     - -0.013
     - 0.79
     - 9.89
   * - ff_hot_high
     - 0
     - 10.21
     - 0.000
     - 0.22
     - 10.29

Over the CI corners the trip spreads by 0.13 % (10.03 to 10.04 MHz), and over every corner by
3.97 % (9.89 MHz at ss_cold_low to 10.29 MHz at ff_hot_high). The comparator's lag is under 0.11 %
at every corner, so nearly all of the spread is the replica against the filter. It rises with the RC
product, because the filter and the replica do not scale with the array alike.

The scaling bench (``benches/scaling.py``, ``make scaling``) shows why. It takes the filter's
bandwidth at nine codes and the replica's time constant (vref over its ramp rate, before the
comparator joins) at five, and fits each to the array's units. The filter acts as if its array held
fewer units than it does, and the replica as if it held more. The filter's share fits the opamps'
excess phase, which peaks the response more at low codes, where the open bits load the integrator
outputs, and the replica's share fits a fixed capacitance across its array, such as the feedforward
pair's gate-drain capacitance. Neither cause was separated by a run of its own.
``tracking_pct`` is the trip's change from code 0 to code 31 that the two fits predict at one
corner. The figures are from ``make scaling`` with the replica's resistor at 5.6875 R0, before it
was re-centred, extracted opamp. A resistor scales every time constant alike, so it leaves the
fitted units as they are.

.. list-table::
   :header-rows: 1

   * - Corner
     - Filter (units)
     - Replica (units)
     - ``tracking_pct``
   * - tt
     - -1.62
     - +0.88
     - 3.84
   * - ss_cold
     - -0.86
     - +0.66
     - 1.93
   * - ff_hot
     - -2.34
     - +2.33
     - 8.06

The replica's resistor is 5.75 R0, which centres the trip over the CI corners at 10.04 MHz. The
lead
compensation of the integrators, which is the next change of the filter, cancels the excess phase
that sets the filter's share, and the trip's spread is measured again after it. Until then
``trim_corner_spread`` stands in ``signoff/pending``.

Decision lag
------------

The first design trimmed close to the replica's trip at the CI corners only because two errors
cancelled. The comparator decided up to 4.5 % of the window after the replica's output had passed
the reference, and the replica started each window up to 5 mV above zero. That offset came from the
input resistor's 3.4 uA flowing through the reset gates (733 Ohm each at ss, 1.7 V, -40 C) while
the replica was held. The lag came from the comparator's outer plate switches, minimum
standard-threshold gates that are nearly off at ss, 1.7 V and -40 C with the plates at 0.55 to
0.95 V, and from the two preamplifier stages.

The three attempts on this item are below. Attempts 1 and 2 changed the comparator alone, in copies
of the project, measured with a ramp deck outside the project's benches at ss_cold_low and
ff_cold_low. Attempt 3 changed the comparator and the replica together and is the present design.
The last three columns are from the trip bench.

.. list-table::
   :header-rows: 1

   * - Design
     - Change
     - ``lag_pct``
     - ``release_mv``
     - ``trip_bw_mhz``, CI corners / every corner
   * - first design
     - none
     - 1.16 (tt), 3.64 (ss_cold)
     - 1.61 (tt), 4.94 (ss_cold)
     - 10.02 (tt), 10.22 (ss_cold); other corners not run
   * - attempt 1
     - plate switches 32 and 16 times wider, stage 1 at 40 uA with 25 kOhm loads
     - 0.84 / 0.55 on the ramp deck
     - -
     - failed: the latch repeated its last decision in the comparator bench at tt and ff_hot
   * - attempt 2
     - low-threshold plate switches, stage 1 at 60 uA, latch four times wider
     - 0.35 / 0.35 on the ramp deck
     - -
     - ss_cold_low moved to code 31, the end of the array
   * - replica alone
     - low-threshold reset gates, the first comparator
     - 0.36 to 4.47
     - 0.22 to 0.95
     - 9.97 to 10.31 MHz (3.3 %) / 9.97 to 10.31 MHz (3.3 %)
   * - comparator alone
     - the present comparator, the first replica
     - -0.07 to 0.04
     - 0.90 to 4.97
     - 9.82 to 9.92 MHz (1.0 %) / 9.67 to 10.16 MHz (5.0 %), ss_cold_low at code 31
   * - attempt 3, resistor 5.6875 R0
     - both
     - -0.10 to 0.05
     - 0.22 to 0.95
     - 9.90 to 9.94 MHz (0.41 %) / 9.79 to 10.18 MHz (3.96 %)
   * - attempt 3, resistor 5.75 R0
     - both, the replica's resistor re-centred
     - -0.10 to 0.03
     - 0.22 to 0.94
     - 10.03 to 10.04 MHz (0.13 %) / 9.89 to 10.29 MHz (3.97 %)

In attempt 3 the comparator's outer plate switches are native nfets (nfet_03v3_nvt, about
0.6 kOhm over the plates' range at every corner) beside low-threshold pfets, both preamplifier
stages run at 40 uA with lower loads, and the latch is wider with a long tail, so that it does not
repeat its last decision. Its sizes and their reasons are in ``circuits/comparator.spice``. The
replica's reset gates are low-threshold devices of 126 Ohm at ss, 1.7 V and -40 C, so the held
output stays under 1 mV at every corner.

Attempt 3 meets the goal of 0.3 % over the CI corners (0.13 %) and misses it over the crossings
(3.97 % over every corner).
The replica-alone design read a smaller spread over every corner only because its
comparator's lag, largest at the cold corners where the trip is lowest, happened to offset part
of the tracking error. The comparator's lag is now under 0.11 % and the replica's held output under
1 mV (0.25 % of the reference) at every corner, and what is left is how the filter and the replica
scale with the array.
