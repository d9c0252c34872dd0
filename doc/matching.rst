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
the offset from the output difference. Its figures are from the schematic at tt.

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
     - 408/0.5
     - 1.00
     - 1.08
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
     - 64/3
     - 0.86
     - 0.48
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
     - 1.23
   * - 40 samples
     -
     -
     -
     - 2.12
     -
     -
     - 0.99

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
     - 10.15 MHz at ss_cold, 10.06 at tt, 9.97 at ff_hot, so +1.5 % to -0.3 %
     - trim bench in the whole run with the layout key, extracted opamp
   * - Mismatch at tt
     - sigma 0.70 %; mean 10.10 MHz, mean - 3 sigma 9.89 MHz (-1.1 %), mean + 3 sigma
       10.30 MHz (+3.0 %)
     - ``make mismatch``, 30 samples, schematic, with the replica resistor at 5.75 R0
   * - Mismatch at tt, extracted
     - 8 samples from 9.79 to 10.08 MHz
     - row ``bandwidth_mismatch`` in the same run
   * - Drift after one trim at 27 C
     - about +3.5 % at -40 C and -2.8 % at 85 C
     - arithmetic from the res_high_po temperature coefficient; the make target that measures it
       is not built yet

The spread over corners includes the half step, because each corner lands on a different code:
ss_cold needs code 3, where the step is largest. The mismatch run was made before the replica
resistor was shortened from 5.75 to 5.6875 R0, which moved the trimmed filter down by about 1 %
(10.12 to 10.06 MHz at tt). With that shift the 30 samples would lie within -2.1 % and +2.0 % at
3 sigma, inside the goal of 4 %. That is an estimate from the shift, and the 30-sample run on the
final design has not been made.

The terms that remain are the spread of the trip over corners, which is not yet bounded to 0.3 %
and stands in ``signoff/pending`` as ``trim_corner_spread``, and the drift, which a trim at the
temperature of use removes.
