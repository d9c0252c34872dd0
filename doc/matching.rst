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

FIGURES
