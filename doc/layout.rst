Layout
======

Four leaf blocks are drawn: the opamp, the two trim arrays, the trim comparator and the bias cell.
Each is one short gdstk script under ``layout/`` that places the kit's Magic device cells and wires
them; the helpers they share (device cells from Magic, guard rings, via stacks, labels, writing the
GDS) are in ``layout/common.py``. ``make layout`` writes every drawn cell into ``build/layout/`` and
``layout/extract.py`` makes each cell's extracted netlist for the filter. Each block has a sign-off
configuration of its own, which holds it to DRC, LVS, a capacitance-only extraction and one or two
rows of its own at every CI corner, and ``signoff/lowpass.toml`` simulates the extracted cells in the
filter and the replica. The sixteen switch drivers, the parents (filter core, replica, trim branch)
and the macro's top level are not drawn yet; they stay schematics with estimated wire loads, and the
item ``macro_layout`` in ``signoff/pending`` says so.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Configuration
     - Cell (um)
     - Own rows
   * - Opamp
     - ``layout/opamp.py``
     - ``signoff/opamp.toml``
     - 115.3 by 286.7
     - ``cm_phase_margin`` (a locked row)
   * - Capacitor arrays (``cap_array``, ``cap_bank``)
     - ``layout/cap_array.py``
     - ``signoff/cap_array.toml``
     - 105.4 by 93.8, each
     - ``code_error``, ``idle_load``
   * - Trim comparator
     - ``layout/comparator.py``
     - ``signoff/comparator.toml``
     - 119.2 by 271.0
     - ``flip_point``
   * - Bias cell
     - ``layout/bias.py``
     - ``signoff/bias.toml``
     - 262.6 by 101.0
     - ``output_current_error``, ``half_output_current_error``, ``standby_output_current``,
       ``standby_line_drop``, ``standby_iref_level``

The cell sizes are the bounding boxes of the written top cells, as printed by ``make area``.

Opamp
-----

The opamp is drawn by one gdstk script, ``layout/opamp.py``, which ``make layout`` runs to write
``build/layout/opamp.gds``. The kit's Magic device generators write the transistor, resistor and MIM
cells into ``build/layout/cells/opamp/`` at build time, and the script places and wires them. Every size is
in one table at the top of the script, which must agree with ``circuits/opamp.spice``. The script
chooses each row's finger width, and the schematic states the drawn W, L and nf of every array with
junctions for those fingers, because LVS merges parallel devices and would not see a schematic whose
finger count differs. The cell is 115.3 um by 286.7 um (33,057 um2).

The tail-voltage reference is 16 segments in the middle of the references row, between the two
8-segment halves of the output common-mode sense, and the switch MRS that shorts its lower 8 at full
bias has a row of its own above the resistor rows. Magic's generator gives a 0.15 um gate one
contact only, so rows with gates shorter than 0.26 um are drawn at a stretched finger pitch
(0.55 um) that leaves every finger contacted at both ends, and MRS is two fingers with the drawn
junctions in the schematic. The reference and the switch made the cell 15.7 um wider and 6.5 um
taller than before (99.6 um by 280.2 um).

.. image:: opamp_layout.png

The picture is made by ``make doc/opamp_layout.png`` (``klayout -zz`` with ``layout/png.py``) and
is committed with that generator. ``make layout-png`` makes every block's picture.

Matching
~~~~~~~~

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
~~~~~~~~

``signoff/opamp.toml`` holds the drawn opamp to DRC (the kit's KLayout deck and Magic's rules), LVS
against ``circuits/opamp.spice``, and the row ``cm_phase_margin`` on the extracted netlist
(capacitance only) in the integrator bench ``benches/opamp_loops.sp``, with full_bias tied high.
``signoff run signoff/opamp.toml`` on the redrawn cell with the switched reference (CI on
61676e9) passed with these margins:

.. list-table::
   :header-rows: 1

   * - Corner
     - First-stage common-mode loop
     - Output common-mode loop
   * - tt
     - 69.7 deg
     - 93.1 deg
   * - ss_cold
     - 70.6 deg
     - 91.8 deg
   * - ff_hot
     - 74.0 deg
     - 80.1 deg

The filter's configuration, ``signoff/lowpass.toml``, gives the opamp its layout key, so every bench
simulates the drawn opamp in the filter and the replica, through the netlist described below.

The planted layout fault ``ff_well_on_vdd`` ties the feedforward pair's well to vdd in place of
tail_ff, a slip that costs the stacked stage its headroom at ss_cold. LVS catches it.

The filter's netlist of the drawn opamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~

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

Capacitor arrays
----------------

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
~~~~~~~~~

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
~~~~~~~~~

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
~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~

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

Two parts of the planned matching are not drawn. The switches sit in one row below the grid, not
beside their units, and the bottom-plate tracks are not of equal length per unit within a bit: each
island of units has one track, and the islands of one bit lie at different heights in the grid. The
row ``code_error`` is met without them (0.154 LSB worst, CI), which measures the nominal layout only;
the gradients that equal tracks would guard against were not simulated. The item stands in
``signoff/pending`` as ``array_matching_layout``.

Ports
~~~~~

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
~~~~~~~~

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
~~~~~~~~~~~~~~~~~~

The first floorplan gave every unit a stub to a track in the column gap next to it, with the buses
0.6 um apart. It read 1.07 LSB and 323 fF at tt. The second joined neighbouring units on the third
metal with one track an island, buses 3 um apart, and took b over the top of the grid and down the
left side. It read 0.364 LSB and 255.5 fF at tt, because a's couplings to the bits' bottom plates
made the fixed part about 0.5 LSB too large and the long b lines loaded b. The present drawing adds
the tabs, the bus shields and the gap shields, moves the b join to the gap between rows 0 and 1
with a drop down the centre, and puts the corner spares on vss.

Trim comparator
---------------

The trim comparator is drawn by ``layout/comparator.py``, which writes ``build/layout/comparator.gds``
(``make build/layout/comparator.gds``). The kit's Magic device generators write the transistor,
resistor and MIM cells into ``build/layout/cells/comparator/`` at build time, and the script places
and wires them. The device table at the top of the script must agree with
``circuits/comparator.spice``, and the script stops if a finger order does not draw a device's finger
count. The cell is 119.2 um by 271.0 um (32,314 um2).

.. image:: comparator_layout.png

The picture is made by ``make doc/comparator_layout.png`` (``klayout -zz`` with ``layout/png.py``)
and is committed with that generator.

Floorplan
~~~~~~~~~

The cell is a stack of bands, each a row of device arrays centred on the cell's centre line. Every
array is one generated cell of separate fingers in its own guard ring, with the dummies tied to the
ring. From the bottom:

.. list-table::
   :header-rows: 1

   * - Band
     - Devices
   * - Phase logic and delay chain
     - XRN1 to XSIN, XRP1 to XSIP, XD1N to XD6P
   * - Bias
     - XNB, XNT1, XNT2, XPB, XPM
   * - Plate switches
     - XTRPN to XTSNN (native), XTRPP to XTSNP
   * - Input capacitors
     - XCIP, XCIN
   * - Stage 1 auto-zero switches
     - XZ1P, XZ1N
   * - Stage 1 between its loads
     - XR1P, XA1P, XA1N, XR1N
   * - Coupling capacitors
     - XC2N, XC2P
   * - Stage 2 auto-zero switches
     - XZ2N, XZ2P
   * - Stage 2 between its loads
     - XR2N, XA2P, XA2N, XR2P
   * - Latch
     - XLT, XLIP, XLIN, XLNP, XLNN, XLPP, XLPN, XLRA to XLRD
   * - Output latch
     - XQN1 to XQP4
   * - Strobe buffer and output inverter
     - XK1N to XK2P, XON, XOP

The bands follow the signal from the plates up to the latch, so each preamplifier node runs from one
band to the next. The nodes of the inp side (outer_p, in1_p, out1_n, in2_n, out2_p) and their images
have short trunks beside their own bands, and every other trunk runs the cell's height in the side
channels. Each load resistor lies on its side beside its pair, with the end on the output towards
the centre line.

Each finger that is contacted at the bottom takes its gate down to second-metal risers and third-metal
lines below its band, and its stripes up to the lines above. A finger with 0.15 um gates is contacted
top and bottom alternately, so every other finger runs the other way round. These arrays have an odd
finger count, with a dummy on the centre line, so that a finger and its mirror image are contacted on
the same side. The other lines reach second-metal trunks at the cell's sides, where the ports are
labelled in the top cell. The capacitors' plates are reached on the fourth metal from above.

Matching
~~~~~~~~

The left half of the cell carries the signal path of inp (outer_p, in1_p, out1_n, in2_n, out2_p,
node_p, set_n, q), and the right half is its mirror image.

- Stage 1 (XA1P, XA1N) and both cross-coupled pairs of the latch (XLNP and XLNN, XLPP and XLPN) are
  common centroid, ABBA on the left and BAAB on the right.
- The latch input pair is laid the same way. The stage 2 pair is interdigitated (ABAB), with a dummy
  on the centre line.
- The capacitors, the plate switches, the auto-zero switches, the latch's reset devices and the
  output latch are mirror images about the centre line, each device beside its image's position.
- Each stage's two load resistors are mirror images beside their pair, each in a ring of its own
  with a dummy segment at each end.
- Every array ends in dummies, two at each end for the pairs, tails and latch.
- A mirrored net's trunk is on its own half's side, at the same distance from the centre line as its
  image's. The supplies' trunks lie outside them as a shield, and the trunks of the shared nets and
  ports lie outside the supplies.
- A mirrored pair whose halves lie apart shares one line. An interleaved pair takes two lines between
  two lines of the band's supply, and a shared net's line in a mirrored band runs as far to the right
  as to the left. Both halves therefore see the same neighbours.

The auto-zero leaves only what changes after each stage is released, so it is the difference in
coupling from switching nets that sets the offset. A coupling difference of 1 fF from a net that
swings 1.8 V onto in1_p moves the flip point by about 6 mV. The first drawing, with the shared nets'
trunks on one side, gave 2.9 fF more from az3_n to in1_p than to in1_n and a flip point outside the
sweep. In the extraction of the present cell that ``signoff run signoff/comparator.toml`` matched
to the schematic, the couplings of in1_p and in2_n to every switching net agree with their images'
within 0.02 fF, and those of the other mirrored nodes within 0.45 fF (out1_n to tail1 and node_p to
latch_tail most).

Each preamplifier output's wiring sets a pole with its load resistor, which delays the ramp that
the latch sees and so the search's decision. The first drawing, with the capacitors in one row
below the switches, both loads of a stage in one ring and the preamplifier nodes' trunks in the
side channels, put about 49 fF of wiring on each stage 1 output and 54 fF on each stage 2 output.
The search then decided 2.0 to 2.2 % of the window after the replica crossed the reference, against
under 0.1 % with the schematic comparator. The present floorplan puts the bands in the signal's
order, a load on each side of its pair and the preamplifier nodes on short trunks beside their
bands. Its extraction reads 25 fF on each stage 1 output, 19 fF on each stage 2 output, 22 fF on
in1_p and in1_n and 16 fF on in2_p and in2_n, and the lag is 0.44 to 0.51 % at the CI corners
(``make trip``; "Matching and the trim's error budget", section "Trip over corners").

The phase logic's own nets (az2, az4, az5_n, az6, ref_mid, sample_mid and strobe_n) have short
trunks beside the logic rows. With every trunk in the main channel, the delay chain ran 20 ns at
ss_cold, and the plates moved 6 ns before the strobe, which was too short for them to settle.

Sign-off
~~~~~~~~

``signoff/comparator.toml`` holds the drawn comparator to DRC (the kit's KLayout deck and Magic's
rules), LVS against ``circuits/comparator.spice``, and the row ``flip_point`` on the extracted
netlist (capacitance only) in ``benches/comparator.sp``. The row is the residue at which the decision
turns from low to high, with the replica outputs 0.4 V apart and the residue swept from -5 to +5 mV.
It must lie within 1 mV of zero at every corner. ``signoff run signoff/comparator.toml`` passed
in 1 min 56 s (5 min 30 s of CPU time) with these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Flip point, schematic
     - Flip point, drawn
     - Decision delay, schematic
     - Decision delay, drawn
   * - tt
     - 0 mV
     - 0 mV
     - 1.03 ns
     - 4.60 ns
   * - ss_cold
     - 0 mV
     - 0 mV
     - 1.48 ns
     - 6.04 ns
   * - ff_hot
     - not run
     - 0 mV
     - not run
     - 3.67 ns

The sweep's nearest steps are 0.25 mV on either side of zero, so 0 mV means that the decision turns
between -0.25 and +0.25 mV. The schematic columns are ``signoff sim signoff/comparator.toml
comparator --corner CORNER --schematic``.

The decision delay is printed by the bench and judged by no row. The drawn wiring adds 40 to 90 fF to
the clock, strobe_n and the phase logic's nets, so the strobe buffer and the delay chain are slower
than in the schematic. On the first drawing the outer plates moved 13 ns after az fell at ss_cold,
against the strobe's 25 ns; this was not measured again on the present one.

The planted layout fault ``latch_source_swapped`` wires the sources of XLNP to node_n in place of
node_p, as if its line in the device table had been copied from XLNN. LVS catches it.

The filter's netlist of the drawn comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make build/layout/comparator_extracted.spice`` runs ``layout/extract.py`` on the cell. Magic
extracts 235 transistor fingers, 12 resistor segments (four loads and their dummies) and 4 MIM
capacitors. The 77 transistor dummies are left out and the rest merge into 70 devices, the
schematic's 70 transistors; the resistor dummies stay, with every terminal on vss. Both netlists give a flip
point of 0 mV at tt, with decision delays of 4.60 ns (merged) and 4.60 ns (Magic's), from ``signoff
sim`` on ``signoff/comparator.toml`` and on a copy under ``build/`` with ``extracted`` set to the
merged netlist.

The extraction names the load resistors ``sky130_fd_pr__res_high_po_0p35``, the kit's model for that
width, where the schematic has ``sky130_fd_pr__res_high_po`` with w 0.35. At tt the drawn stage 1
outputs sat 70 mV higher than the schematic's, and the stage 2 outputs 56 mV higher, on the first
drawing. It was not measured on the present one, whose devices are the same and whose extraction
adds capacitance only.

Bias cell
---------

The bias cell is drawn by one gdstk script, ``layout/bias.py``, which writes
``build/layout/bias.gds`` (``make build/layout/bias.gds``). As for the opamp, the kit's Magic
generators write the transistor and resistor cells into ``build/layout/cells/bias/`` at build time,
and the script places and wires them. The device table at the top of the script must agree with
``circuits/bias.spice``.

.. image:: bias_layout.png

The picture is made by ``make doc/bias_layout.png`` and is committed with that generator.

Floorplan
~~~~~~~~~

The cell is built in four bands, from the bottom up:

- the resistor row, with the 30 kOhm chain from iref to the mirror gate and the 16 segments of the
  reference string,
- the mirror row: the 6-finger diode XM, the two 3-finger legs of each filter output (XM1A and XM1B
  to XM4A and XM4B), the 6-finger trim outputs XM5, XM6 and XM8 and the 26-finger string sink XM7,
- the cascode row, in the same order,
- the string source mirror (XPD and XPS), then the 31 logic, switch and pull-up devices, each in a
  ring of its own.

The diode has 6 fingers so that every output keeps its current in whole fingers: 10 uA is 6
fingers, and a filter output is two legs of 3 (5 uA each), of which the second turns off with
half_bw. Every finger of the mirror, cascode and source arrays is drawn on a diffusion of its own,
which lets devices of any finger count interleave. The schematic's junction areas are those of
separate fingers (0.29 um2 and 2.58 um a side for a 1 um finger, 1.16 um2 and 8.58 um for a 4 um
one). The script stops when a transistor of ``circuits/bias.spice`` differs from its table in nets,
finger size or finger count, since LVS merges fingers and would not see a wrong nf.

Each finger's two stripes rise on metal 2 to horizontal metal-3 lines above its row, and each gate
drops from its bottom contact to metal-3 lines below the row. A net that appears in more than one
line, and every port, has a vertical metal-2 trunk in a channel on the left edge. The ports are
labelled on their trunks:

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - iref
     - 10 uA reference current in; steered to vss while en is low
   * - en
     - power-down when low: every output off, every output line pulled to vdd, cascode gates to vss
   * - half_bw
     - turns the second leg of each filter output off, halving the filter opamps' bias
   * - trim_en
     - turns the trim outputs and the string on, while en is high
   * - vcm
     - centre tap of the reference string
   * - ib_int1, ib_int2, ib_int3, ib_sum
     - 10 uA sinks for the filter's opamps (5 uA with half_bw), on with en
   * - ib_rep, ib_cmp
     - 10 uA sinks for the replica and the comparator, on with en and trim_en
   * - vrefp, vrefn
     - ends of the reference string
   * - vdd, vss
     - supply

Matching
~~~~~~~~

- Each mirror device's fingers are spread evenly along the mirror row, and the order is mirrored
  about the row's centre, so every device's centroid lies near the centre, the two legs of a filter
  output included.
- The cascode row uses the same order, so each cascode sits where its mirror device sits.
- XPD's three fingers are spread among XPS's thirteen in the same way.
- In the resistor row, the two halves of the reference string alternate (vrefp to vcm, vcm to vrefn,
  vrefn to vcm, vcm to vrefp), so both halves have the same centroid.
- The mirror, cascode and source rows end in two dummy fingers at each side, and the resistor row
  in two dummy segments at each end. Every dummy is tied to its ring (vss, or vdd for the pfets).
- Every row has a guard ring, tied to vss (vdd for the pfets) at both ends.

Size
~~~~

The cell is 262.6 um by 101.0 um (26,532 um2, ``bias.area_um2`` of the sign-off run), against
148.2 um by 81.1 um before the two legs and the power-down devices were added. The schematic holds
59 transistors and 28 resistor segments. Magic extracts 207 transistor fingers (12 of them dummies
with all four terminals on one net).

Sign-off
~~~~~~~~

``signoff/bias.toml`` holds the drawn cell to DRC (the kit's KLayout deck and Magic's rules), LVS
against ``circuits/bias.spice``, capacitance-only extraction, and five rows on the extracted cell at
every corner. The testbench ``benches/bias_currents.sp`` feeds 10 uA into iref with en and trim_en
high and vcm held at 0.75 V by a source, first with half_bw low and then high. Each output sinks from
the diode-connected pfet that biases it in the macro (the opamp's pfet_01v8, W 16 um, L 0.5 um, on
five outputs and the comparator's pfet_01v8_lvt, W 12 um, L 1 um, on ib_cmp), and 59 kOhm loads each
end of the string as the replica does. ``benches/bias_standby.sp`` starts from the same state, drops
en at 1 us with trim_en still high and the 10 uA still forced into iref, and reads the cell at 11 us
from the transient, with Gear integration, since the default method left the held lines ringing by
a few nA.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``output_current_error``, the six outputs against 10 uA
     - 5 %
     - 0.101 %
     - 0.040 %
     - 0.172 %
   * - ``half_output_current_error``, filter outputs against 5 uA, trim outputs against 10 uA
     - 5 %
     - 0.101 %
     - 0.040 %
     - 0.172 %
   * - ``standby_output_current``, largest current into an output pin with en low
     - 10 nA
     - 4.3e-6 nA
     - 3.3e-8 nA
     - 1.1e-4 nA
   * - ``standby_line_drop``, largest distance of an output line below vdd
     - 20 mV
     - 2.7e-4 mV
     - 4.9e-5 mV
     - 5.3e-4 mV
   * - ``standby_iref_level``, the iref pin with en low
     - 50 mV
     - 8.20 mV
     - 7.88 mV
     - 8.09 mV

The reference string reads 206.8 and 199.7 mV per half at tt (215.5 and 217.8 at ss_cold, 193.1
and 178.8 at ff_hot). These are from ``signoff run signoff/bias.toml`` on fc523cb, which passed in
7.5 s (15.7 s of user CPU) with no DRC errors and a matched LVS, and read the same in CI on 61676e9.

The power-down rows were checked against the faults that they guard, each planted by hand in the
schematic and simulated with ``--schematic``, none of them committed. Without the pull-up on
ib_int1 the line drop read 508 mV at tt, 693 mV at ss_cold and 350 mV at ff_hot. With the second
legs switched by en instead of by en and half_bw, the half-bias row read 100.06 %. The steering
switch removed alone left the pin at 925.7 mV, which the iref row now catches. The filter's own
planted fault ``floating_bias_line`` removes INT2's pull-up from both the schematic and the layout,
so that LVS still matches.

The merged netlist
~~~~~~~~~~~~~~~~~~

``make build/layout/bias_extracted.spice`` runs ``layout/extract.py`` on the cell. It leaves out the
12 shorted dummies and merges the rest into 59 devices, with 602 wiring capacitances (1871 fF in
all). On the merged netlist the full-bias current error at ss_cold read 0.62 %, against 0.04 % on
Magic's own, from a copy of the configuration under ``build/`` that sets ``extracted`` to the merged
netlist. The cause of the difference was not traced. Both are far inside the 5 % limit.
