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

The trimmed bandwidth's error has five parts. The table gives each with the figure measured for
it and the run that made it.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure
     - Source
   * - Half step of the code
     - 1.75 % at code 0, 1.23 % at code 12, 0.84 % at code 31
     - arithmetic, 0.5 unit over 28.5 + code units
   * - Shift of the lead compensation (replaces the shape term)
     - f3 at a fixed code -4.0 % at tt (code 12), -5.4 % at ss_cold (code 3), -2.7 % at ff_hot
       (code 25), taken up by the replica's resistor and fixed units
     - ``make scaling`` on 3888695 against CI on f4a6856 at the same codes
   * - Spread over corners, searched at each corner
     - 9.91 MHz at ss_cold (code 2), 9.91 at tt (code 11), 10.08 at ff_hot (code 23), so -0.9 % to
       +0.8 %; the trip itself 10.02 to 10.05 MHz
     - trim bench, CI; ``make trip``
   * - The same at the crossings
     - 9.91 to 10.10 MHz (codes 0 to 28), except ff_hot_high, where the array runs out at code 0
       and the filter reads 9.62 MHz (-3.8 %); the trip itself 9.86 to 10.27 MHz (4.05 %)
     - ``make crossings`` (``doc/crossings.rst``) and ``make trip``, both on the circuits of 3888695
   * - Mismatch at tt
     - sigma 1.34 %; mean 10.03 MHz, mean - 3 sigma 9.63 MHz (-3.7 %), mean + 3 sigma 10.43 MHz
       (+4.3 %); codes 10 (14 samples) and 11 (16), samples 9.86 to 10.20 MHz
     - ``make mismatch``, 30 samples, extracted opamp
   * - Mismatch at ss_cold
     - sigma 1.70 %; mean 10.05 MHz, mean - 3 sigma 9.53 MHz (-4.7 %), mean + 3 sigma 10.56 MHz
       (+5.6 %); codes 1 (12 samples) and 2 (18), samples 9.87 to 10.29 MHz
     - ``make mismatch MISMATCH_CORNER=ss_cold``, 30 samples, extracted opamp
   * - Mismatch at ff_hot
     - sigma 0.78 %; mean 10.04 MHz, mean - 3 sigma 9.81 MHz (-1.9 %), mean + 3 sigma 10.28 MHz
       (+2.8 %); codes 23 and 24, samples 9.82 to 10.13 MHz
     - ``make mismatch MISMATCH_CORNER=ff_hot``, 30 samples, extracted opamp
   * - Mismatch, 8 samples each (CI)
     - 9.88 to 10.20 MHz at tt, 9.88 to 10.29 MHz at ss_cold and ff_hot (CI on e1499b4)
     - rows ``bandwidth_mismatch`` and ``bandwidth_mismatch_corners``
   * - Drift after one trim at 27 C
     - +2.3 % at -40 C and -3.3 % at 85 C at tt, code 11 held (fafe36a)
     - ``make drift``, code searched on transistors, bandwidth on the fitted model

At ss_cold the nominal part's trip lies just above the boundary of codes 1 and 2 (``trip_window_ns``
99.67), so mismatch splits the samples between the two codes, 3.3 % apart, and the sigma is half a
step rather than the sigma of a uniform rounding error. The samples themselves lie within -1.3 % and
+2.9 %, but mean and three sigma reach -4.7 % and +5.6 %, outside the goal of 4 %. At tt the same
happens at the boundary of codes 10 and 11, 2.6 % apart: -3.7 % and +4.3 %, with the samples within
-1.4 % and +2.1 %. Within one code the tt samples spread by a sigma of only 0.27 % (14 at code 10,
16 at code 11), so nearly all of the sigma is the step shared between two codes. With the
replica's resistor at 5.96875 R0 and no fixed units (attempt 4 in "Decision lag") the same runs gave
-3.1 % / +1.2 % at ss_cold and -2.0 % / +5.1 % at ff_hot, where the nominal trip lay 1.7 % high.

Why centring cannot meet the goal at all three corners (an estimate from the runs above, not
simulated): by the trip bench and the filter's step at each code, the nominal trip lies 0.07 of a
code above a code boundary at tt, 0.08 at ss_cold and 0.76 at ff_hot. A change of the replica's
resistor moves all three by about the same fraction, and the best one (about 0.4 code) leaves each
of them 0.34 code from its nearest boundary. The split at ss_cold, 12 of 30 samples across a
boundary 0.08 code away, puts the trip's sigma from the replica opamp's offset at about 0.3 code, so
about one sample in six would still cross, a sigma of about 0.37 step (1.2 % at ss_cold) on a mean
moved 1.9 % high: about +5.5 %. The goal needs a finer step (a sixth bit) or a smaller trip sigma
(a larger input pair in the replica opamp), both changes of a block's design for a later issue. The
goal is open in ``signoff/pending`` as ``trim_mismatch_corners``.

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
``make trip TRIP_JOBS=3`` on the present design (3888695), 24.9 minutes beside other runs,
extracted opamp:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Bandwidth at the code (MHz)
     - ``lag_pct``
     - ``release_mv``
     - ``trip_bw_mhz``
   * - tt
     - 11
     - 9.91
     - 0.030
     - 0.47
     - 10.02
   * - ss_cold
     - 2
     - 9.91
     - 0.004
     - 0.80
     - 10.05
   * - ff_hot
     - 23
     - 10.08
     - 0.009
     - 0.33
     - 10.03
   * - ff_hot at 1.7 V
     - 23
     - 10.10
     - -0.020
     - 0.56
     - 10.03
   * - ss_hot_high
     - 0
     - 10.08
     - -0.092
     - 0.96
     - 10.22
   * - ff_cold_low
     - 27
     - 9.93
     - 0.058
     - 0.40
     - 9.88
   * - ss_cold_low
     - 28
     - 9.93
     - -0.008
     - 0.81
     - 9.86
   * - ff_hot_high
     - 0
     - 9.62
     - -0.029
     - 0.22
     - 10.27

Over the CI corners the trip spreads by 0.29 % (10.02 MHz at tt to 10.05 MHz at ss_cold), and over
every corner by 4.05 % (9.86 MHz at ss_cold_low to 10.27 MHz at ff_hot_high). The comparator's lag
is under 0.1 % at every corner, so nearly all of the spread is the replica against the filter.

With every leaf block drawn (the opamp, both arrays, the comparator and the bias cell extracted,
capacitance only), ``make trip TRIP_JOBS=4`` on the circuits of 8429b54 took 13.8 minutes and read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Bandwidth at the code (MHz)
     - ``lag_pct``
     - ``release_mv``
     - ``trip_bw_mhz``
   * - tt
     - 10
     - 10.08
     - 0.51
     - 0.47
     - 10.01
   * - ss_cold
     - 2
     - 9.89
     - 0.44
     - 0.80
     - 9.99
   * - ff_hot
     - 22
     - 10.07
     - 0.50
     - 0.33
     - 10.02
   * - ff_hot at 1.7 V
     - 23
     - 9.91
     - 0.32
     - 0.56
     - 9.99
   * - ss_hot_high
     - 0
     - 10.10
     - 0.28
     - 0.96
     - 10.17
   * - ff_cold_low
     - 27
     - 9.75
     - 0.46
     - 0.40
     - 9.83
   * - ss_cold_low
     - 28
     - 9.76
     - 0.17
     - 0.81
     - 9.79
   * - ff_hot_high
     - 0
     - 9.63
     - 0.69
     - 0.22
     - 10.25

Over the CI corners the trip spreads by 0.26 % (9.99 MHz at ss_cold to 10.02 MHz at ff_hot), and
over every corner by 4.60 % (9.79 MHz at ss_cold_low to 10.25 MHz at ff_hot_high); the replica alone
spreads by 0.20 % and 4.11 %. The drawn comparator decides 0.17 to 0.69 % of the window after the
replica's crossing, against under 0.1 % with the schematic; its first drawing read about 2 %
("Design failures", section "Drawn comparator behind the replica's ramp"). The drawn arrays moved
the codes by one at tt and ss_cold, and ff_cold_low and ss_cold_low now end at 9.75 and 9.76 MHz.

At ff_hot_high and ss_hot_high the search ends at code 0. At ff_hot_high the replica is still slower
than the window at code 0 (``trip_window_ns`` 104.9), so the array has run out there and the filter
reads 9.62 MHz against a trip of 10.27 MHz. The replica's 2.5 fixed units (below) raised its
shortest time constant by 2.7 % and moved every code down by one to two steps.

The scaling bench (``benches/scaling.py``, ``make scaling``) shows how the two scale with the code.
It takes the filter's bandwidth at nine codes and the replica's time constant (vref over its ramp
rate, before the comparator joins) at five, and fits each to the array's units (28.5 plus the code
for the filter, 28 plus the code for the replica). ``tracking_pct`` is the trip's change from code 0
to code 31 that the two fits predict at one corner. A resistor scales every time constant alike, so
it leaves the fitted units as they are. The present design's rows are from the three commands of
``make scaling``, run side by side, extracted opamp.

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Filter (units)
     - Replica (units)
     - ``tracking_pct``
   * - before the lead capacitors, replica 5.6875 R0
     - tt
     - -1.62
     - +0.88
     - 3.84
   * -
     - ss_cold
     - -0.86
     - +0.66
     - 1.93
   * -
     - ff_hot
     - -2.34
     - +2.33
     - 8.06
   * - present design (3888695), replica 5.625 R0 with 2.5 fixed units
     - tt
     - -0.02
     - +3.35
     - 5.02
   * -
     - ss_cold
     - +0.79
     - +3.16
     - 3.18
   * -
     - ff_hot
     - -1.21
     - +4.64
     - 9.56

Before the lead capacitors the filter acted as if its arrays held fewer units than they do, because
the opamps' excess phase peaked the response more at low codes, where the open bits loaded the
integrator outputs. The replica acts as if it held more, which fits a fixed capacitance across its
array such as the opamp's input capacitance. The lead capacitors and the ties of the idle plates
brought the filter's share close to zero within each corner, but the lead's residual now depends
on the transistor corner: it lowers f3 at ss_cold and raises it at ff_hot. Because the CI corners
pair ss_cold with low codes and ff_hot with high ones, the replica now carries 2.5 fixed units beside
each array (its fit reads them with its own share), with its resistor cut to 5.625 R0 to keep tt in
place. This centres the CI corners at the cost of the tracking within one corner, which rises from
3.84 to 5.02 % at tt, and it is why the crossings that pair ss with low passives (ss_cold_low) or ff
with high passives (ff_hot_high) still spread by 4.05 %.

Decision lag
------------

The first design trimmed close to the replica's trip at the CI corners only because two errors
cancelled. The comparator decided up to 4.5 % of the window after the replica's output had passed
the reference, and the replica started each window up to 5 mV above zero. That offset came from the
input resistor's 3.4 uA flowing through the reset gates (733 Ohm each at ss, 1.7 V, -40 C) while
the replica was held. The lag came from the comparator's outer plate switches, minimum
standard-threshold gates that are nearly off at ss, 1.7 V and -40 C with the plates at 0.55 to
0.95 V, and from the two preamplifier stages.

The attempts on this item are below. Attempts 1 and 2 changed the comparator alone, in copies
of the project, measured with a ramp deck outside the project's benches at ss_cold_low and
ff_cold_low. Attempt 3 changed the comparator and the replica together. Attempts 4 and 5 followed
the filter's lead compensation, and attempt 5 is the present design, measured again with every
leaf block drawn. The last three columns are
from the trip bench (attempt 4 from its runs at the CI corners only).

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
   * - attempt 4, resistor 5.96875 R0
     - the filter's lead capacitors and idle-plate ties, the replica's resistor re-centred
     - -0.003 to 0.04 (CI corners)
     - 0.32 to 0.76 (CI corners)
     - 9.85 to 10.17 MHz (3.2 %) / crossings not run
   * - attempt 5, resistor 5.625 R0
     - as attempt 4, with 2.5 fixed units beside each of the replica's arrays
     - -0.09 to 0.06
     - 0.22 to 0.96
     - 10.02 to 10.05 MHz (0.29 %) / 9.86 to 10.27 MHz (4.05 %)
   * - attempt 5, every leaf block drawn, the comparator's first drawing
     - the drawn arrays, comparator and bias cell extracted in the filter and the replica
     - 1.95 to 2.16 (CI corners)
     - 0.33 to 0.80 (CI corners)
     - 10.17 to 10.20 MHz (0.30 %) / crossings not run
   * - attempt 5, every leaf block drawn, the present comparator
     - the comparator redrawn with short preamplifier wiring
     - 0.17 to 0.69
     - 0.22 to 0.96
     - 9.99 to 10.02 MHz (0.26 %) / 9.79 to 10.25 MHz (4.60 %)

In attempt 3 the comparator's outer plate switches are native nfets (nfet_03v3_nvt, about
0.6 kOhm over the plates' range at every corner) beside low-threshold pfets, both preamplifier
stages run at 40 uA with lower loads, and the latch is wider with a long tail, so that it does not
repeat its last decision. Its sizes and their reasons are in ``circuits/comparator.spice``. The
replica's reset gates are low-threshold devices of 126 Ohm at ss, 1.7 V and -40 C, so the held
output stays under 1 mV at every corner.

Attempt 3 met the goal of 0.3 % over the CI corners (0.13 %) and missed it over the crossings
(3.97 % over every corner). The replica-alone design read a smaller spread over every corner only
because its comparator's lag, largest at the cold corners where the trip is lowest, happened to
offset part of the tracking error.

Attempts 4 and 5 belong to the lead compensation of the integrators (``doc/design_review.rst``,
case 17). The lead lowered the filter's f3 at a fixed code by more at low codes than at high ones,
which attempt 4 left as a 3.2 % spread over the CI corners. Attempt 5 adds fixed capacitance to the
replica so that both scale alike with the code, and meets the goal over the CI corners (0.29 %). It
misses it over the crossings (4.05 %), where the trip still rises with the RC product and the array
runs out at ff_hot_high. With the schematic comparator its lag was under 0.1 %, and the replica's
held output is under 1 mV (0.25 % of the reference) at every corner, so what is left is how the
filter and the replica scale with the array between corners of unlike RC products. With every leaf
block drawn the spread is 0.26 % over the CI corners and 4.60 % over every corner; the drawn
comparator's lag of 0.17 to 0.69 % is larger but moves the corners nearly alike.
