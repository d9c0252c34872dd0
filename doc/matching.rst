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
     - 9.95 MHz (ss_hot_high) to 10.21 MHz (ff_hot_high)
     - ``make crossings`` (``doc/crossings.rst``)
   * - Mismatch at tt
     - sigma 0.76 %; mean 10.04 MHz, mean - 3 sigma 9.81 MHz (-1.9 %), mean + 3 sigma
       10.27 MHz (+2.7 %); codes 12 and 13
     - ``make mismatch``, 30 samples, extracted opamp, 13.4 minutes on 2 cores
   * - Mismatch at tt, 8 samples
     - 9.85 to 10.10 MHz
     - row ``bandwidth_mismatch``, CI
   * - Mismatch at ss_cold and ff_hot, 8 samples each
     - 10.12 to 10.55 MHz (ss_cold, codes 2 and 3), 9.80 to 10.01 MHz (ff_hot)
     - row ``bandwidth_mismatch_corners``, CI
   * - Drift after one trim at 27 C
     - about +3.5 % at -40 C and -2.8 % at 85 C
     - arithmetic from the res_high_po temperature coefficient; the make target that measures it
       is not built yet

The 30 samples at tt lie within -1.9 % and +2.7 % at 3 sigma, inside the goal of 4 %. The spread
over corners includes the half step, because each corner lands on a different code: ss_cold needs
code 3, where the step is largest, and its samples that land on code 2 read up to 10.55 MHz.

Trip over corners
-----------------

Without the code's steps, the search would trim each corner to the bandwidth that the filter has
where the replica's time constant equals the window. The replica's time constant in the last
window (``replica_tau_ns``, at code c_last, the searched code with its last bit set) gives that
point by arithmetic: the replica's capacitance there is (28 + c_last)·window/tau units, and the
filter, whose arrays carry the extra half unit, would read bw·(28.5 + code) over it. From the
trim bench's printed code, bw_mhz, window_ns and replica_tau_ns, every run on the extracted opamp:

.. list-table::
   :header-rows: 1

   * - Corner
     - Searched code
     - Replica trips at code
     - Bandwidth at the replica's trip (MHz)
     - Run
   * - tt
     - 12
     - 13.0
     - 9.94
     - CI
   * - ss_cold
     - 3
     - 4.1
     - 9.96
     - CI
   * - ff_hot
     - 25
     - 25.6
     - 9.95
     - CI
   * - ff_hot at 1.7 V
     - 25
     - 25.6
     - 9.96
     - ``make crossings``
   * - ss_hot_high
     - 2
     - 2.2
     - 10.06
     - ``make crossings``
   * - ff_cold_low
     - 28
     - 29.6
     - 9.84
     - ``make crossings``
   * - ss_cold_low
     - 28
     - 30.5
     - 9.84
     - ``make crossings``
   * - ff_hot_high
     - 0
     - 0.7
     - 10.15
     - ``make crossings``

Over the CI corners the replica's trip spreads by 0.2 %, within the 0.3 % that the review asked
for, but over the crossings by 3.1 %: it rises with the RC product, from 9.84 MHz with the
passives low at -40 C to 10.15 MHz with them high at 85 C. That is the replica and the filter
alone; the comparator's decision comes on top. At ff_cold_low and ss_cold_low the search dropped
the last bit although the replica's output had passed the reference (trip at code 29.6 and 30.5,
searched code 28), so on the moving ramp the decision lags the replica by at least 1.0 % and 2.7 %
of the window there (measured in the section "Decision lag" below). Both effects are open, and the item stands in ``signoff/pending`` as
``trim_corner_spread``. The drift, the last term, is removed by a trim at the temperature of use.

Decision lag
------------

The lag of the comparator's decision was measured with a ramp deck outside the project's benches:
an ideal differential ramp at the replica's slope into the comparator, the corner's reference, the
plates moved at 75 ns and the strobe at 100 ns, and the residue at the strobe at which the decision
flips found in steps of 0.05 % of the reference. The lag is that residue as time before the
strobe, in per cent of the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lag on the ramp
     - Settled flip point (mV)
   * - ss_cold_low
     - 4.4 %
     - 0.41
   * - ss_cold
     - 3.5 %
     - 0.33
   * - ff_cold_low
     - 1.6 %
     - 1.77
   * - tt
     - 1.0 %
     - -
   * - ff_hot
     - 0.25 %
     - -

Most of it is the outer plate switches. The plates sit 0.17 to 0.22 V either side of 0.75 V,
where the minimum standard-threshold switches are nearly off at ss, 1.7 V and -40 C. In the trim
bench's own waveforms at ss_cold_low the plates trailed the replica by 12 to 14 mV (3.7 ns) at
the strobe, and the preamp added about 0.8 ns. The CI corners still trim close to the replica's
trip because the replica's output already stands about 5 mV above zero when its reset opens, and
that offset cancels most of the lag. ``replica_tau_ns`` measures only the ramp, so it does not show
either term.

Two changes of the comparator alone were tried, each in a copy of the project, with the trim bench
at the CI corners and the two cold crossings and ``benches/comparator.sp`` at the CI corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Lag, ss_cold_low / ff_cold_low
     - Result
   * - 1
     - plate switches 32 and 16 times wider, stage 1 at 40 uA with 25 kOhm loads
     - 0.84 % / 0.55 %
     - failed: at tt and ff_hot the comparator bench's -0.25 mV decision after +5 mV stayed high,
       because the regenerative latch favours repeating its last decision
   * - 2
     - low-threshold nfets in the plate switches (16/0.15, pfets 16/0.15), stage 1 at 60 uA with
       16.7 kOhm loads, latch devices four times wider and a stronger strobe driver; 106 uA while
       trim_en is high
     - 0.35 % / 0.35 %
     - every trim and comparator row met at the CI corners, but ss_cold moves from code 3
       (10.15 MHz) to code 4 (9.82 MHz) and ss_cold_low from code 28 (10.19 MHz) to code 31, the
       end of the array (9.66 MHz)

Attempt 2 removes the lag, and with it the cancellation: the replica's offset at release then
shows in full, and the cold, low-passive crossing needs a code beyond the array. The comparator
is therefore left as it is until the replica's release offset is mended with it, and
``trim_corner_spread`` stays open in ``signoff/pending``.
