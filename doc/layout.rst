Opamp layout
============

The opamp is drawn by one gdstk script, ``layout/opamp.py``, which ``make layout`` runs to write
``build/layout/opamp.gds``. The kit's Magic device generators write the transistor, resistor and MIM
cells into ``build/layout/cells/`` at build time, and the script places and wires them. Every size is
in one table at the top of the script, which must agree with ``circuits/opamp.spice``. The cell is
99.6 um by 280.2 um (27,915 um2).

.. image:: opamp_layout.png

The picture is made by ``make layout-png`` (``klayout -zz`` with ``layout/opamp_png.py``) and is
committed with that generator.

Matching
--------

- The input pair, the feedforward pair, the second-stage pair and the bleed sources are common
  centroid, in ABBA blocks mirrored about the cell's centre line with the sides swapped.
- The controlled and fixed first-stage loads, both error-amplifier pairs and the followers are
  interdigitated (ABBA).
- Every array ends in a two-finger dummy at each side, and every row has a guard ring.
- The input pair, the feedforward pair and the output error amplifier each sit in an n-well of their
  own, tied through the ring to their common source (tail1, tail_ff and tail5).
- The p and n signal trunks, the Cc capacitors and the common-mode sense resistors are mirror images
  about the centre line.

The first-stage mirror (MD1) and the bias sinks have one unit per device and sit side by side. In each
pair the A gates are strapped along the top and the B gates along the bottom, so the gate straps are
not exact mirror images.

Sign-off
--------

``signoff/opamp.toml`` holds the drawn opamp to DRC (the kit's KLayout deck and Magic's rules), LVS
against ``circuits/opamp.spice``, and the row ``cm_phase_margin`` on the extracted netlist
(capacitance only) in the integrator bench ``benches/opamp_loops.sp``. ``signoff run
signoff/opamp.toml`` took 23 s and passed, with these margins:

.. list-table::
   :header-rows: 1

   * - Corner
     - First-stage common-mode loop
     - Output common-mode loop
   * - tt
     - 69.7 deg
     - 92.4 deg
   * - ss_cold
     - 70.5 deg
     - 91.4 deg
   * - ff_hot
     - 74.1 deg
     - 79.3 deg

One whole run of ``signoff/lowpass.toml`` with the opamp's layout key set simulated the extracted
opamp in the filter and the replica (figures in the README). The key is left out of CI for now,
because that run took 46 minutes and its stability bench did not finish within 20 minutes.

The planted layout fault ``ff_well_on_vdd`` ties the feedforward pair's well to vdd in place of
tail_ff, a slip that costs the stacked stage its headroom at ss_cold. LVS catches it.

What the extraction took
------------------------

The worst margin of each loop at tt, over every opamp of the filter and replica at codes 0 and 31,
from the stability bench:

.. list-table::
   :header-rows: 1

   * - Loop
     - Schematic
     - Extracted
   * - Differential
     - 58.6 deg
     - 59.3 deg
   * - First-stage common mode
     - 68.2 deg
     - 68.7 deg
   * - Second-stage common mode
     - 66.7 deg
     - 66.0 deg

The schematic column is ``signoff sim signoff/lowpass.toml stability --corner tt --schematic`` and
the extracted one is the whole run with the layout key, which printed 27 of the bench's 36 loops
per corner before its time-out (the filter's 24 and the held replica at code 0). The extraction took
at most 0.7 degrees, because the wiring's capacitance
is small beside the devices' own on every node that sets a pole. At the other corners the extracted
opamp reads 62.4, 70.3 and 73.1 degrees (ss_cold) and 58.8, 72.9 and 55.9 degrees (ff_hot), in the
same order. The schematic margins at those corners were not run with the final opamp.

The extracted netlist holds 498 devices against the schematic's 85, because every finger and dummy
is a device of its own, and 414 capacitors. A trim bench run takes about 9 minutes with it, against
about 1 minute on the schematic, which would set CI's time.
