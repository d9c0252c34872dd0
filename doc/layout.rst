Opamp layout
============

The opamp is drawn by one gdstk script, ``layout/opamp.py``, which ``make layout`` runs to write
``build/layout/opamp.gds``. The kit's Magic device generators write the transistor, resistor and MIM
cells into ``build/layout/cells/`` at build time, and the script places and wires them. Every size is
in one table at the top of the script, which must agree with ``circuits/opamp.spice``. The script
chooses each row's finger width, and the schematic states the drawn W, L and nf of every array with
junctions for those fingers, because LVS merges parallel devices and would not see a schematic whose
finger count differs. The cell is
99.6 um by 280.2 um (27,915 um2).

.. image:: opamp_layout.png

The picture is made by ``make layout-png`` (``klayout -zz`` with ``layout/png.py``) and is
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

The filter's configuration, ``signoff/lowpass.toml``, gives the opamp its layout key, so every bench
simulates the drawn opamp in the filter and the replica, through the netlist described below.

The planted layout fault ``ff_well_on_vdd`` ties the feedforward pair's well to vdd in place of
tail_ff, a slip that costs the stacked stage its headroom at ss_cold. LVS catches it.

The filter's netlist of the drawn opamp
---------------------------------------

Magic extracts each finger and dummy as a transistor of its own: 438 transistors, 56 resistor
segments, 4 MIM capacitors and 414 wiring capacitances, against the schematic's 33 transistors. In
the filter, with five opamps, that made the stability bench run past its 20 minutes (see
``doc/failures.rst``). ``layout/extract.py``, which ``make layout`` runs, makes the netlist that the
filter's benches simulate: the same Magic extraction (capacitance only, as for LVS), with each array
of parallel fingers merged into one device whose nf is the count of its fingers, whose width is their
sum and whose junction areas and perimeters are summed on the net that each side touches. The 48
dummies that have all four terminals on one net are left out, and the rest become 36 devices.
Resistors, MIM capacitors and every wiring capacitance stay as Magic writes them.

The merge changes nothing in the circuit: the fingers share their nets, the kit's models bin on the
finger width (W/nf), and their mismatch scales with the whole gate area, as for separate fingers.
signoff matches the merged netlist against the schematic before it simulates it. The two netlists
were compared at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - Merged netlist
   * - ``opamp_loops``: differential / first / second common-mode margin
     - 65.35 / 69.73 / 92.39 deg
     - 65.61 / 69.76 / 92.38 deg
   * - ``opamp_loops``: crossover, supply current
     - 148.64 MHz, 0.7787 mA
     - 148.62 MHz, 0.7787 mA
   * - ``stability``: the 30 loops that both runs printed
     - reference
     - -0.1 to +0.3 deg from it, loop by loop
   * - ``stability``: time of the bench at one corner
     - over 20 minutes (timed out after 30 of 36 loops)
     - 4 min 33 s

Commands: ``signoff sim CONFIG opamp_loops --corner tt`` and ``signoff sim CONFIG stability --corner
tt`` on two copies of ``signoff/lowpass.toml`` under ``build/``, one with the layout key alone
(signoff's own extraction) and one with ``extracted`` set to the merged netlist, as CI now runs it.

What the extraction took
------------------------

The worst margin of each loop at tt, over every opamp of the filter and replica at codes 0 and 31,
from the stability bench:

.. list-table::
   :header-rows: 1

   * - Loop
     - Schematic
     - Extracted (merged netlist)
   * - Differential
     - 58.6 deg
     - 59.5 deg
   * - First-stage common mode
     - 68.2 deg
     - 68.7 deg
   * - Second-stage common mode
     - 66.7 deg
     - 65.9 deg

The schematic column is ``signoff sim signoff/lowpass.toml stability --corner tt --schematic`` and
the extracted one is ``signoff sim signoff/lowpass.toml stability --corner tt``, both on the final
opamp. The extraction took at most 0.8 degrees from any worst margin, because the wiring's
capacitance is small beside the devices' own on every node that sets a pole. Loop by loop it moved
the second-stage common-mode margins most: INT3's at code 0 fell from 70.1 to 65.9 degrees, and
SUM's rose from 66.7 to 75.6. The margins at every corner, on the merged netlist, are in the README
(CI run).
