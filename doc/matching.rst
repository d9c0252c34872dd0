Matching and the trim's error budget
====================================

The search trims the filter against the replica integrator, so every error of the replica's trip
moves the trimmed bandwidth. The largest random term was the replica opamp's offset. The reset left
the opamp's offset on the output, and the integrated current was (vref + Vos)/R, so the trip moved
by 2·Vos/vref, which is 0.5 % per mV with the 0.4 V reference. The replica now stores the offset at
reset, which removes the second half (section "Offset storage and the centred code map").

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

The trimmed bandwidth's error has the parts below. The table gives each with the figure measured
for it and the run that made it, on the present design (offset storage, 23.556 segments in the
replica's resistor) unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure
     - Source
   * - Step of the code: the search keeps the largest code whose replica trips within the window, so
       the filter lies 0 to 1 step above its trip, half a step on average
     - half a step: 1.75 % at code 0, 1.20 % at code 13, 0.93 % at code 25
     - arithmetic, half a unit over 28.5 + code units
   * - The lead compensation's shift and the replica's own share, as fitted units
     - filter +0.10, +1.05 and -1.13 units, replica +0.93, +0.68 and +2.76 units at tt, ss_cold and
       ff_hot; the trip's tracking from code 0 to 31 within one corner +0.60, -1.53 and +6.22 %
     - ``make scaling`` on e864e67
   * - Spread of the trip over corners
     - 9.75 MHz at ss_cold (code 4), 9.93 at tt (code 13), 10.15 at ff_hot (code 25): -2.0 to +2.0 %
       about their middle, 4.03 % in all; the crossings lie within the same range
     - ``make trip`` on e864e67, ff_hot from the trip bench as mended (section "Offset storage and
       the centred code map")
   * - Start term: the ramp starts at the replica opamp's offset
     - about 0.23 % sigma (0.91 mV against 0.37 to 0.44 V), an estimate; 0.08 to 0.12 of a code
     - the opamp's 40 offset samples (section "Opamp offset") over the reference that the trim bench
       prints
   * - Clamp drop stored with the offset
     - 0.45 mV at ss, 1.7 V, -40 C (0.11 %), the same in every window, so part of the centring
     - the clamp's on-resistance at the operating point times the input resistors' current
   * - Noise stored at reset
     - 0.021 to 0.029 % sigma (90 to 105 uV)
     - ``make replica-noise``
   * - Mismatch at tt, 30 samples
     - every sample at code 13; mean 9.924 MHz (-0.76 %), sigma 0.24 %, mean - 3 sigma -1.47 %,
       mean + 3 sigma -0.05 %
     - ``make mismatch`` on e864e67
   * - Mismatch at ss_cold, 30 samples
     - every sample at code 4; mean 9.832 MHz (-1.68 %), sigma 0.24 %, -2.40 % and -0.97 %
     - ``make mismatch MISMATCH_CORNER=ss_cold`` on e864e67
   * - Mismatch at ff_hot, 30 samples
     - 24 samples at code 25 and 6 at 24; mean 10.138 MHz (+1.38 %), sigma 0.87 %, -1.23 % and
       +3.99 %
     - ``make mismatch MISMATCH_CORNER=ff_hot`` on e864e67
   * - Mismatch, 8 samples each (CI)
     - 9.90 to 9.94 MHz at tt (all at code 13), 9.81 to 9.86 MHz at ss_cold (all at code 4),
       10.09 to 10.30 MHz at ff_hot (7 at code 25, 1 at 24); CI on e4e2eba
     - rows ``bandwidth_mismatch`` and ``bandwidth_mismatch_corners``
   * - Drift after one trim at 27 C
     - +2.2 % at -40 C and -3.2 % at 85 C at tt, code 13 held
     - ``make drift`` on the circuits of e4e2eba, code searched on transistors, bandwidth on the
       fitted model

Before offset storage (attempts 1 and 2 on the mismatch goal, the opamp drawn and the other leaf
blocks as schematics, fafe36a), the same three ``make mismatch`` runs read -3.7 / +4.3 % at tt,
-4.7 / +5.6 % at ss_cold and -1.9 / +2.8 % at ff_hot, because the replica opamp's offset split the
samples between two codes. The paragraphs below record that state.

At ss_cold the nominal part's trip lay just above the boundary of codes 1 and 2 (``trip_window_ns``
99.67), so mismatch split the samples between the two codes, 3.3 % apart, and the sigma is half a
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
(a larger input pair in the replica opamp), both changes of a block's design for a later issue. That
estimate left out a third way, which the present design takes: to remove the offset's share of
the trip sigma at its source, so that the trip can sit off a code boundary at every corner.

Offset storage and the centred code map
---------------------------------------

This is the third attempt on the goal of mean and three sigma within 4 % of 10 MHz
(``trim_mismatch_corners``), taken at the cause that the first two left: the replica opamp's offset.
It moved the trip by about 0.5 % per mV, half through the level at which the output starts its
ramp and half through the integrated current, (vref + Vos)/R.

The replica (``circuits/replica.spice``) now stores its opamp's offset at reset. A 10 pF MIM
capacitor sits between each summing node and its opamp input; while the replica is held, each output
is switched onto the input that it feeds back to, so the opamp follows itself and the capacitors
charge to its offset, while one low-threshold clamp holds the two summing nodes together. Once the
reset opens, the summing nodes sit where the clamp left them and the integrated current carries no
offset. The sizes and their reasons:

- 10 pF a side, about four times the 2.4 pF of gate that the input and feedforward pairs put on
  each input (two thirds of W·L·Cox), so that the replica's loop stays close to the filter
  opamps'. With 5 pF the trip spread over the CI corners was 4.6 % against 4.1 % with 10 pF (trip
  bench on scratch copies, not committed).
- The clamp carries the input resistors' 3.6 uA while the replica is held, and its drop is stored as
  offset. It is the low-threshold pair that the reset gates used (126 Ohm at ss, 1.7 V, -40 C, 81 Ohm
  at tt): 0.45 mV, 0.11 % of the reference, at the slowest corner, the same at every reset and so
  taken up by the resistor's centring. One gate across the pair stores half the drop of two gates
  to the common mode.
- The stored noise, from ``.noise`` with the replica held (``benches/replica_noise.py``, ``make
  replica-noise`` on the circuits of e4e2eba), is 101 uV at tt, 90 uV at ss_cold and 105 uV at
  ff_hot: a trip sigma of 0.025, 0.021 and 0.029 %.
- The start term stays: the output begins its ramp at the opamp's offset. With the opamp's offset
  sigma of 0.91 mV (40 samples, section "Opamp offset") against a reference of 0.37 to 0.44 V it is
  about 0.23 % sigma (0.68 % at three sigma), or 0.08 to 0.12 of a code at the CI corners. It is
  budgeted rather than taken into the comparator's auto-zero, which would have to sample the
  replica's output at the release.

The stability bench reads the held replica (a follower through its storage capacitors) as its worst
case: 49.8 degrees at ss_cold and 58.1 at ff_hot (``signoff sim signoff/lowpass.toml stability
--corner ss_cold``, and ``--corner ff_hot``, on the circuits with 23.667 segments).

The code map was centred at the same time (design review, cases 28 and 31). The replica lost its
2.5 fixed units, so it has the array's whole span of 59:28 units; the unit segment is 9.05 um long
(2.36 kOhm at tt against 2.50), which moves every searched code up by about 2.5; the filter's lead
capacitors grow by the same 5.8 % to keep their time constant; and the replica's resistor
recentres the trip between the coldest and the hottest corner.

With 23.667 segments in the replica's resistor (a working copy of e864e67 that differs from it in
that resistor alone, not committed), ``make trip TRIP_JOBS=4`` (12.3 minutes beside other runs)
read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Bandwidth at the code (MHz)
     - ``trip_window_ns``
     - ``lag_pct``
     - ``trip_bw_mhz``
   * - tt
     - 13
     - 9.92
     - 99.3
     - 0.48
     - 9.97
   * - ss_cold
     - 4
     - 9.83
     - 98.1
     - 0.46
     - 9.79
   * - ff_hot
     - 24
     - 10.30
     - 98.0
     - 0.47
     - 10.19
   * - ff_hot at 1.7 V
     - 25
     - 10.11
     - 99.65
     - 0.29
     - 10.17
   * - ss_hot_high
     - 2
     - 9.96
     - 98.0
     - 0.27
     - 9.92
   * - ff_cold_low
     - 29
     - 9.99
     - 99.4
     - 0.46
     - 10.02
   * - ss_cold_low
     - 30
     - 10.00
     - 99.2
     - 0.20
     - 10.00
   * - ff_hot_high
     - 0
     - 10.20
     - 97.85
     - 0.69
     - 10.16

Every crossing now lies inside the array: the continuous code at which the replica trips,
(28 + code)·100 ns/``trip_window_ns`` - 28, runs from 0.62 (ff_hot_high) to 30.47 (ss_cold_low),
half a code from each end. ``release_mv`` read under 0.3 uV at every corner. The same circuits'
``make mismatch`` at the three CI corners (30 samples each) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Samples
   * - tt
     - 13 (30)
     - 9.924 MHz (-0.76 %)
     - 0.24 %
     - -1.47 %
     - -0.05 %
     - 9.89 to 9.98 MHz
   * - ss_cold
     - 4 (30)
     - 9.832 MHz (-1.68 %)
     - 0.24 %
     - -2.40 %
     - -0.97 %
     - 9.80 to 9.89 MHz
   * - ff_hot
     - 24 and 25
     - 10.192 MHz (+1.92 %)
     - 1.00 %
     - -1.07 %
     - +4.92 %
     - 10.07 to 10.33 MHz

Offset storage put every sample at tt and ss_cold on the nominal part's code, where before they
split between two codes. At ff_hot the nominal part's trip lay 0.06 of a code above the boundary of
codes 24 and 25 (``trip_window_ns`` 98.0 at code 24, so 99.9 ns at code 25), so the samples split
there instead, and mean plus three sigma reached +4.92 %. The trip's continuous code sat 0.29 of a
code above its boundary at tt and 0.62 at ss_cold. The three positions move together with the
replica's resistor, so no value puts all three in the middle of a code; the best keeps ss_cold's
below its upper boundary and ff_hot's above its lower one by equal parts of the trip, about 0.6 %,
which is about 0.53 % less resistance. The nearest that whole segments give, 22 in series and then
two beside seven (23.556 segments, 0.47 % less), puts the three at 0.48, 0.77 and 0.31 of a code by
arithmetic on the table above. That is the present design:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Bandwidth at the code (MHz)
     - ``trip_window_ns``
     - Continuous code
     - ``lag_pct``
     - ``trip_bw_mhz``
   * - tt
     - 13
     - 9.92
     - 98.85
     - 13.48
     - 0.49
     - 9.93
   * - ss_cold
     - 4
     - 9.83
     - 97.65
     - 4.77
     - 0.46
     - 9.75
   * - ff_hot
     - 25
     - 10.10
     - 99.55
     - 25.24
     - 0.48
     - 10.15
   * - ff_hot at 1.7 V
     - 25
     - 10.11
     - 99.2
     - 25.43
     - 0.30
     - 10.13
   * - ss_hot_high
     - 2
     - 9.96
     - 97.55
     - 2.75
     - 0.27
     - 9.88
   * - ff_cold_low
     - 29
     - 9.99
     - 98.9
     - 29.63
     - 0.42
     - 9.97
   * - ss_cold_low
     - 30
     - 10.00
     - 98.75
     - 30.73
     - 0.21
     - 9.96
   * - ff_hot_high
     - 0
     - 10.20
     - 97.45
     - 0.73
     - 0.72
     - 10.12

The table is from ``make trip TRIP_JOBS=4`` on e864e67 (9 to 12 minutes a corner beside three
mismatch runs), except ff_hot, whose run failed there (design failures, "Trip bench undecided at
the edge of its bracket") and comes from ``signoff sim signoff/lowpass.toml trip --corner ff_hot``
with the bench as mended. The trip spreads by 1.83 % over tt and ss_cold and by 4.03 % over the CI
corners with ff_hot (9.75 to 10.15 MHz), and every crossing lies inside that range (the seven
corners of ``make trip`` alone: 3.85 %). ``release_mv`` reads under 0.3 uV at every corner.

The trip moved by 0.45 % against 23.667 segments at tt and ss_cold, as the arithmetic said, but at
ff_hot it lies at 25.24 rather than 25.31, and ``make mismatch`` on e864e67 read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Samples
   * - tt
     - 13 (30)
     - 9.924 MHz (-0.76 %)
     - 0.24 %
     - -1.47 %
     - -0.05 %
     - 9.89 to 9.98 MHz
   * - ss_cold
     - 4 (30)
     - 9.832 MHz (-1.68 %)
     - 0.24 %
     - -2.40 %
     - -0.97 %
     - 9.80 to 9.89 MHz
   * - ff_hot
     - 25 (24), 24 (6)
     - 10.138 MHz (+1.38 %)
     - 0.87 %
     - -1.23 %
     - +3.99 %
     - 10.05 to 10.34 MHz

tt and ss_cold kept their codes, so their samples read as before to the last digit. At ff_hot 6 of
30 samples still end one code low, so the trip's sigma there is larger than the start term
predicts: about a quarter of a code, or about 0.5 % of the trip, where tt and ss_cold show no
sample across a boundary 0.48 and 0.23 of a code away. The scaling bench gives the likely reason:
at ff_hot the replica acts as if it held 2.76 more units than it has (0.93 at tt, 0.68 at ss_cold),
the large-signal error of its opamp as the output swings, which the offset storage does not touch
and which mismatch in the opamp's second stage can move.

The goal of mean and three sigma within 4 % is met at all three corners, at ff_hot by 0.01 %,
which is no margin: another set of 30 samples may well read above it. It leaves the pending list
with this record; the trim bench's eight samples at ss_cold and ff_hot in CI judge every sample
against the bandwidth limit.

The scaling bench's fits on the present design (``make scaling`` on e864e67, extracted leaf blocks):

.. list-table::
   :header-rows: 1

   * - Corner
     - Filter (units)
     - Replica (units)
     - ``tracking_pct``
   * - tt
     - +0.10
     - +0.93
     - +0.60
   * - ss_cold
     - +1.05
     - +0.68
     - -1.53
   * - ff_hot
     - -1.13
     - +2.76
     - +6.22

Without the fixed units the trip tracks the array within one corner to 0.6 % at tt and 1.5 % at
ss_cold, against 5.02 and 3.18 % with them, and to 6.2 % at ff_hot against 9.6 %. What is left of
the trip's spread over corners follows the transistors: at ss_cold the filter acts as if it held
about one unit more than at tt (the lead compensation's residual, too large where the opamp is
slow), and at ff_hot the replica acts as if it held about two more, so ss_cold trims low and
ff_hot high. Neither is a function of the code, so no fixed capacitance in the replica removes it
over every corner; the fixed units of attempt 5 cancelled it over the CI corners only because those
pair the slow transistors with low codes and the fast with high ones, and the crossings pair them
the other way. Comparing at half the swing, or a replica opamp whose gain holds at the swing, would
go at the ff_hot part; both change a block's design and are left for a later issue.


After power-down and the half bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The change for power-down and the 5 MHz mode's bias redrew the bias cell (its diode in 6 fingers,
every output in whole fingers) and the opamp (the reference resistor of 16 segments and its
switch, tied to full bias in the replica), and left the replica's resistor, arrays and storage as
they were. The goal was measured again on those circuits (68908a3), with 30 samples at each CI
corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Samples
     - Run
   * - tt
     - 13 (30)
     - 9.919 MHz (-0.81 %)
     - 0.25 %
     - -1.56 %
     - -0.06 %
     - 9.88 to 9.98 MHz
     - ``make datasheet``
   * - ss_cold
     - 4 (29), 5 (1)
     - 9.820 MHz (-1.81 %)
     - 0.58 %
     - -3.56 %
     - -0.05 %
     - 9.54 to 9.89 MHz
     - ``make mismatch MISMATCH_CORNER=ss_cold``
   * - ff_hot
     - 25 (19), 24 (11)
     - 10.156 MHz (+1.56 %)
     - 0.99 %
     - -1.43 %
     - +4.54 %
     - 10.04 to 10.34 MHz
     - ``make mismatch MISMATCH_CORNER=ff_hot``

At ff_hot eleven samples end one code below the nominal part, against six before, and mean plus
three sigma reads +4.54 %, over the goal of 4 %: the goal, met by 0.01 % on e864e67, is missed again
and stands in ``signoff/pending`` as ``trim_mismatch_corners`` with its best figure, +3.99 %. The
nominal part's trip at ff_hot has moved closer to the boundary of codes 24 and 25 with the redrawn
blocks. ``make trip`` was not run on these circuits, so how far it moved is not measured. The
replica's resistor cannot move ff_hot's trip up without moving ss_cold's towards its own upper
boundary, where one sample already crosses, so recentring alone trades one corner for the other
(section "Offset storage and the centred code map").

Trip over corners
-----------------

The tables of this section record the designs before offset storage; the present design's trip and
scaling are in section "Offset storage and the centred code map".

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
``make trip TRIP_JOBS=3`` on the design of attempt 5 (3888695), 24.9 minutes beside other runs,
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
it leaves the fitted units as they are. The rows below are from the three commands of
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
   * - attempt 5 (3888695), replica 5.625 R0 with 2.5 fixed units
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
pair ss_cold with low codes and ff_hot with high ones, the replica then carried 2.5 fixed units beside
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
the filter's lead compensation, and attempt 5 was measured again with every leaf block drawn.
Attempt 6 is the present design: offset storage and the centred code map. The last three columns
are from the trip bench (attempt 4 from its runs at the CI corners only).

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
   * - attempt 6, resistor 23.556 segments (5.889 R0 of 9.45 kOhm)
     - offset storage in the replica, no fixed units, the unit segment shortened to centre the code map
     - 0.21 to 0.72
     - under 0.001
     - 9.75 to 10.15 MHz (4.03 %) / 9.75 to 10.15 MHz (4.02 %)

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

Attempt 6 gave up the CI corners' 0.26 % for the array's whole span: without the fixed units the
trip spreads by 4.03 % over the CI corners and 4.02 % over every corner, against 0.26 % and 4.60 %
in attempt 5, and no crossing runs out of the array. The spread that remains follows the
transistor corner, ss_cold low and ff_hot high (section "Offset storage and the centred code map",
the scaling table), and the goal stays open in ``signoff/pending`` as ``trim_corner_spread``.

The reference's kick
--------------------

The reference pair (vrefp, vrefn) dips after every strobe of the search and recovers before the next
window. It was traced on a copy of one ss_cold mismatch sample's search deck with more nodes saved
(the working copy with 23.667 segments, run once outside the project's benches): comp_az rises 25 ns
after the replica's reset closes, and the dip follows it by about 13 ns. Auto-zero moves the
comparator's outer plates (249 fF a side, ``circuits/comparator.spice``) from the replica's outputs,
which the reset has just brought to the common mode, back onto the reference, so each plate shares
its charge with a reference line: vrefp falls and vrefn rises, by about 28 and 49 mV in the nominal
ss_cold search. The string and its 60 fF of wire recharge them in a few nanoseconds, then follow a
slower tail of about 0.4 mV.

The trim bench prints both figures at every run: ``vref_kick_mv``, the largest distance of the
differential reference from its level just before a strobe until the next release, and
``vref_margin_ns``, the time from the moment that the reference is back within 0.1 % of its level at
the next release to that release (``measure/settling.py``, ``reference_kick``). In CI they read:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vref_kick_mv``, nominal
     - ``vref_margin_ns``, nominal
     - ``vref_kick_mv``, 8 samples
     - ``vref_margin_ns``, 8 samples
   * - tt
     - 95.8
     - 147.6
     - 89.3 to 98.6
     - 146.6 to 148.1
   * - ss_cold
     - 77.3
     - 140.6
     - 68.5 to 81.7
     - 133.1 to 141.1
   * - ff_hot
     - 95.2
     - 151.6
     - 90.3 to 97.6
     - 151.0 to 152.2

(CI on e4e2eba: the nominal runs search the whole macro, the samples the trim branch.) The slowest
corner, ss_cold, leaves the least margin: at least 133 ns of the 250 ns from a strobe to the next
release, so the reference has recovered more than half a window before the next one begins.

Since the reference is back within 0.1 % of its level (about 0.4 mV) well before each window
begins, the kick can move the trip by 0.1 % at most; within the window, ``vref_window_mv`` and
``vref_strobe_mv`` differ by under 0.3 mV at every corner. Over the crossings and their samples the
dip reads 69 to 121 mV, with at least 136 ns left (``doc/crossings.rst``).
