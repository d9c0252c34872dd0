Bias cell layout
================

The bias cell is drawn by one gdstk script, ``layout/bias.py``, which writes
``build/layout/bias.gds`` (``make build/layout/bias.gds``). As for the opamp, the kit's Magic
generators write the transistor and resistor cells into ``build/layout/cells/bias/`` at build time,
and the script places and wires them. The device table at the top of the script must agree with
``circuits/bias.spice``.

.. image:: bias_layout.png

The picture is made by ``make doc/bias_layout.png`` and is committed with that generator.

Floorplan
---------

The cell is built in four bands, from the bottom up:

- the resistor row, with the 30 kOhm chain from iref to the mirror gate and the 16 segments of the
  reference string,
- the mirror row (XM, XM1 to XM8 and the 13-finger XM7),
- the cascode row (XMC, XC1 to XC8 and the 13-finger XC7),
- the string source mirror (XPD and XPS), with the eleven enable-logic devices to its right, each in a
  ring of its own.

Every finger of the mirror, cascode and source arrays is drawn on a diffusion of its own. This keeps
the schematic's 1 um fingers and lets the 3-finger and 13-finger devices interleave, which a shared
diffusion would not allow, since an odd finger count ends on a drain that the next device cannot
share. The schematic's junction areas are those of separate fingers (0.29 um2 and 2.58 um a side for
a 1 um finger, 1.16 um2 and 8.58 um for a 4 um one).

Each finger's two stripes rise on metal 2 to horizontal metal-3 lines above its row, and each gate
drops from its bottom contact to metal-3 lines below the row. A net that appears in more than one
line, and every port, has a vertical metal-2 trunk in a 30 um channel on the left edge. The ports are
labelled on their trunks:

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - iref
     - 10 uA reference current in
   * - en, trim_en
     - enables of the filter outputs and of the trim outputs
   * - vcm
     - centre tap of the reference string
   * - ib_int1, ib_int2, ib_int3, ib_sum
     - 10 uA sinks for the filter's opamps, on with en
   * - ib_rep, ib_cmp
     - 10 uA sinks for the replica and the comparator, on with trim_en
   * - vrefp, vrefn
     - ends of the reference string
   * - vdd, vss
     - supply

Matching
--------

- Each mirror device's fingers are spread evenly along the mirror row, and the order is mirrored
  about the row's centre. XM7's middle finger is at the centre and the other middle fingers
  alternate outwards, so every device's centroid lies within 1.33 finger pitches (3.8 um) of the
  centre.
- The cascode row uses the same order, so each cascode sits where its mirror device sits.
- XPD's three fingers are spread among XPS's thirteen in the same way. Their centroids are 0.17 and
  0.04 finger pitches from the centre.
- In the resistor row, the two halves of the reference string alternate (vrefp to vcm, vcm to vrefn,
  vrefn to vcm, vcm to vrefp), so both halves have the same centroid.
- The mirror, cascode and source rows end in two dummy fingers at each side, and the resistor row
  in two dummy segments at each end. Every dummy is tied to its ring (vss, or vdd for the pfets).
- Every row has a guard ring, tied to vss (vdd for the pfets) at both ends.

Size
----

The cell is 148.25 um by 81.13 um (12,028 um2). The schematic holds 31 transistors and 28 resistor
segments. Magic extracts 113 transistor fingers (12 of them dummies with all four terminals on one
net) and 32 segments.

Sign-off
--------

``signoff/bias.toml`` holds the drawn cell to DRC (the kit's KLayout deck and Magic's rules), LVS
against ``circuits/bias.spice``, capacitance-only extraction, and one row on the extracted cell at
every corner, from the testbench ``benches/bias_currents.sp``. The testbench feeds 10 uA into iref
with en and trim_en high and vcm held at 0.75 V by a source. Each output sinks from the diode-connected
pfet that biases it in the macro (the opamp's pfet_01v8, W 16 um, L 0.5 um, on five outputs and the
comparator's pfet_01v8_lvt, W 12 um, L 1 um, on ib_cmp), and 59 kOhm loads each end of the string as
the replica does. The row is the worst error of the six output currents against 10 uA, at most 5 %.

``signoff run signoff/bias.toml`` passed in 4.5 s (9.0 s CPU) with no DRC errors and a matched LVS:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error
     - ib_int1 to ib_rep
     - ib_cmp
     - vrefp - vcm
     - vcm - vrefn
   * - tt
     - 0.095 %
     - 10.002 uA
     - 10.010 uA
     - 206.8 mV
     - 199.7 mV
   * - ss_cold
     - 0.060 %
     - 9.994 uA
     - 10.003 uA
     - 215.4 mV
     - 217.8 mV
   * - ff_hot
     - 0.212 %
     - 10.011 uA
     - 10.021 uA
     - 193.2 mV
     - 178.7 mV

The five outputs with the opamp's load agree to 0.1 nA at each corner. The block has no planted
fault of its own.

The merged netlist
------------------

``make build/layout/bias_extracted.spice`` runs ``layout/extract.py`` on the cell. It leaves out the
12 shorted dummies and merges the rest into 31 devices, with 346 wiring capacitances (822 fF in all).
At tt the row reads 0.0951999 % on the merged netlist and 0.0952097 % on Magic's own, from
``signoff sim CONFIG bias_currents --corner tt`` on ``signoff/bias.toml`` and on a copy under
``build/`` that sets ``extracted`` to the merged netlist.
