Capacitor array layouts
=======================

Both trim arrays are drawn by one gdstk script, ``layout/cap_array.py``, which ``make
build/layout/cap_array.gds`` runs to write ``build/layout/cap_array.gds`` and
``build/layout/cap_bank.gds``, one top cell each. Magic's generators write the MIM unit, the half
unit and the switch transistors into ``build/layout/cells/cap_array/`` at build time. Both cells are
105.4 um by 93.8 um (9,883 um2) and share one grid, so one code serves both modes.

.. image:: cap_array_layout.png

.. image:: cap_bank_layout.png

The pictures are made by ``make doc/cap_array_layout.png doc/cap_bank_layout.png`` and are
committed with that generator.

Floorplan
---------

The 59 units of 4.24 um sit in an 8 x 8 grid inside a ring of 36 dummy units. The bank adds
three half units on its fixed-unit node. Top plates face b
and are joined by one fourth-metal strap a column. The straps meet a b line in the gap between
rows 0 and 1, and a b drop runs from that line down the centre gap, across the buses, to the b
line under the switch row. Bottom plates are third metal, so neighbouring units on one net are
bridged on the third metal beside their strip, away from the strap. Each island of bridged units
reaches its bus through one second-metal track in the gap beside it. The buses lie under the
ring, 3 um apart, and the switches sit in one row under the buses with each tie beside its bit
switch.

.. list-table:: Grid, bottom-left quadrant (row 0 at the bottom)
   :header-rows: 1

   * - Row
     - Column 0
     - Column 1
     - Column 2
     - Column 3
   * - 3
     - F
     - F
     - 4
     - 1
   * - 2
     - F
     - F
     - 4
     - 2
   * - 1
     - F
     - F
     - 4
     - 3
   * - 0
     - spare (H in the bank's bottom-left quadrant)
     - F
     - 4
     - 3

The other quadrants are mirror images, except the four centre places and two corners. Bit 1 is on
the diagonal at the centre, bit 0 above it, and the bank's first half unit (a spare in cap_array)
beside bit 0. In the bank, the bottom-left and top-right corners (H) hold two more half units on
the fixed-unit node, bridged on the third metal to the fixed units next to them. The other two
corners stay spares on vss in both cells.

Unit size
---------

The unit is drawn 4.24 um square, smaller than the 4.41 um that gives 41.6 fF from
the plate alone (2 fF/um2 on the side plus 0.15 um). Once extracted, the fringe from the top plate
to its own bottom plate, the bit units' tabs and the wiring add about 3 fF, which brings the fitted
unit back to the 41.6 fF that the filter was designed with. At 4.41 um the fitted unit read
44.76 fF at tt, 51.49 fF at ss_cold and 38.66 fF at ff_hot, which left the filter's trim range off
centre.

The half units are drawn 2.70 um square, 42 % of the unit's plate rather than half. The centre one
gets about 4.6 fF more from its fringe and its track to the bus, which makes it half a unit (0.501
units at tt, 0.500 at ss_cold and 0.504 at ff_hot). The corner ones have no track and read about
0.42 units each. The deck reads the three together as the bank's C(a, b) less the array's at
code 0.

.. list-table:: Extracted units from ``signoff run signoff/cap_array.toml``
   :header-rows: 1

   * - Corner
     - C_u, array
     - C_u, bank
     - Bank's fixed part (29.5 units meant)
     - Three half units
   * - tt
     - 41.56 fF
     - 41.40 fF
     - 29.37 units
     - 1.342 units (55.8 fF)
   * - ss_cold
     - 47.87 fF
     - 47.71 fF
     - 29.38 units
     - 1.359 units (65.1 fF)
   * - ff_hot
     - 35.85 fF
     - 35.70 fF
     - 29.35 units
     - 1.327 units (47.6 fF)

The array's fixed part reads about 0.09 units under its count (27.91 units for 28) because bits 0
to 2 step more than a unit and pull the fitted line up. The bank's reads about 0.13 units under,
since the corner half units fall short of half a unit too.

Bank's fixed part
-----------------

The bank's fixed part is 29.5 units, one more than its 28.5 before the corner half units were
added. In the 10 MHz mode the idle bank's drawn load (about 237 fF on each integrator output,
against 97 fF in the schematic) slows the opamps, so the 10 MHz f3 falls short of twice the 5 MHz
one, most of all at ss_cold. The larger fixed part lowers the 5 MHz f3 to match. The table gives
the filter's half_bw_ratio (at least 0.49 and at most 0.51) from ``signoff sim signoff/lowpass.toml
trim --corner CORNER`` with the extracted arrays, at the code that the search found.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 28.5 units
     - 29.5 units
   * - ss_cold
     - 1
     - 0.5126
     - 0.5051
   * - tt
     - 10
     - 0.5075
     - 0.5024
   * - ff_hot
     - 22
     - 0.5043
     - 0.5005

The 29.5-unit figures come from the drawn corner half units. At ss_cold the run included the
bench's 8 mismatch samples (0.5041 to 0.5057), and at tt and ff_hot it was run with ``--samples 0``.

Couplings and shields
---------------------

A coupling from a (or the bank's fixed-unit node) to a bit's bottom plate counts between a and b
only while the bit is off, so it makes the fixed part look larger than the bits. A coupling from b
to a bit's bottom plate counts only while the bit is on, so it cancels the first kind, and it adds
nothing to the idle load because an idle bottom plate is tied to b. The drawing uses this in three
places:

- Every bit unit has a fourth-metal tab from its top plate over its own bottom plate, ending
  0.4 um short of the strip. It adds about 0.5 fF a unit from b to the bit's bottom plate, the
  same for every unit of every bit. Fixed units and the half unit have no tab.
- A third-metal b shield, 0.5 um wide, runs between every two neighbouring buses, from the fixed
  units' bus down to bit 0's. It removes most of the coupling between buses and ties into the b
  drop with a via.
- A third-metal b shield runs down the middle of each 4 um gap between the fixed columns and bit
  4's columns, tied to the b line between rows 0 and 1.

The b wiring is kept short because every micrometre of it off the plates loads b. The corner
spares have both plates on vss and join the ring, since a spare on b would load it with its plate's
substrate capacitance.

Matching
--------

- The fixed units fill the two outer column pairs and bit 4 the next column on each side, so both
  have their centroid at the centre and reach all four quadrants.
- Bits 3 and 2 take the two centre columns, mirrored in x and y, one unit of bit 2 and two of bit 3
  in every quadrant.
- Bit 0 and the half unit are next to the centre, so gradients move them least. The half unit
  keeps the unit's capm centre, and its top plate takes the same strap.
- Every unit has the same plate, strap and strip, so the fringe from the top plate to its own
  bottom plate (about 2.5 fF) scales with the unit count and drops out of the fit. The bit units' tabs
  are equal too.
- The bank's corner half units sit on one diagonal, so the fixed part keeps its centroid at the
  centre.
- Dummies: the ring and the grid's corner spares have both plates on vss, and the half-unit place
  in cap_array has both plates on b. LVS drops them as shorted devices.
- Each multi-finger switch has a on its outer stripes, so an idle bit ties the smaller junction to
  b. The schematics state these junctions.

The bottom-plate tracks are not of equal length per unit within a bit. Each island of units has
one track, and the islands of one bit lie at different heights in the grid.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - a
     - metal 3
     - line under the switches
   * - b
     - metal 4
     - centre drop, between the ring and the buses
   * - gate0 to gate4, tie0 to tie4, mode_gate, mode_tie
     - metal 2
     - pins on the bottom edge
   * - vss
     - metal 3
     - left, from the dummy ring to the switch rings

Sign-off
--------

``signoff/cap_array.toml`` holds both cells to DRC, LVS and two rows on the extracted netlists
(capacitance only) from one deck, ``benches/cap_array.sp``. The deck biases a and b at 0.75 V,
drives each gate and its tie in opposition from ideal sources, and takes C(a, b) from the imaginary
part of the current into b at 1 MHz. A second copy of each cell is driven at b with a held, and
the current out of b less the current into a gives the idle load. ``code_error`` is the worst
distance of C(a, b) from C_u (28 + code), or C_u (29.5 + code) for the bank with its mode on, in
units of the fitted C_u. ``idle_load`` is the worst load on b over every code of both cells and the
bank's 10 MHz mode. The deck also prints the fixed part per unit (C(0) over 28, or 29.5 for the
bank) and each bit's step per unit, which show where a coupling lands. It prints the fixed parts in
fitted units and the bank's half units against the array too (all three, and their mean).

``signoff run signoff/cap_array.toml`` ended SIGNOFF PASS, with DRC clean and LVS matched for both
cells, and gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - code_error (at most 0.25 LSB)
     - idle_load (at most 250 fF)
     - C_u, array
     - Bank's C(a, b) in the 10 MHz mode
   * - tt
     - 0.134
     - 238.1
     - 41.56 fF
     - 19.0 fF
   * - ss_cold
     - 0.118
     - 241.7
     - 47.87 fF
     - 19.1 fF
   * - ff_hot
     - 0.154
     - 233.0
     - 35.85 fF
     - 18.9 fF

The worst code error is always the bank's. What is left of it comes mostly from
couplings between the low bits' tracks, which run side by side in the gap left of column 3 (1.5 to
2.5 fF for bits 0 and 1, 0 and 2, and 2 and 3). Such a coupling counts while exactly one of its
two bits is on, so bits 0, 1 and 2 step about 11, 6 and 3 % more than a unit. The idle load is the
bank's in its 10 MHz mode. Its wiring part reads 152 fF in the extracted netlist: 44 fF from the
fixed units' node to vss, 34 fF from b to vss, 62 fF from the bits' bottom plates to vss, and
11 fF to the gate and tie lines. The switch junctions add the rest. The corner half units added
1.4 fF from the fixed units' node to vss, or about 1.4 fF of idle load.

The planted layout fault ``tie_on_bit_gate`` labels the gate of bit 4's tie as gate4 in place of
tie4, so the tie would close together with its bit switch and join a to b. LVS catches it.

Earlier floorplans
------------------

The first floorplan gave every unit a stub to a track in the column gap next to it, with the buses
0.6 um apart. It read 1.07 LSB and 323 fF at tt. The second joined neighbouring units on the third
metal with one track an island, buses 3 um apart, and took b over the top of the grid and down the
left side. It read 0.364 LSB and 255.5 fF at tt, because a's couplings to the bits' bottom plates
made the fixed part about 0.5 LSB too large and the long b lines loaded b. The present drawing adds
the tabs, the bus shields and the gap shields, moves the b join to the gap between rows 0 and 1
with a drop down the centre, and puts the corner spares on vss.
