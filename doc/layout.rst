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

``signoff/lowpass.toml`` gives the opamp its layout key, so every bench of the filter simulates the
extracted opamp in the filter and the replica.

The planted layout fault ``ff_well_on_vdd`` ties the feedforward pair's well to vdd in place of
tail_ff, a slip that costs the stacked stage its headroom at ss_cold. LVS catches it.

What the extraction took
------------------------

EXTRACTION
