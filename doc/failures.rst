Design failures
===============

Each failure met while the first circuit was brought up is kept here with its cause and its fix.
Figures are from ``signoff sim signoff/lowpass.toml BENCH --corner CORNER`` on the schematic, at
the corner named, unless a note names CI.

Replica locked up in reset
--------------------------

The stability bench found the replica's opamp with both outputs near 1.57 V, its first-stage
outputs at ground and its common-mode loops at -140 dB, while the replica was held in reset. The
same state came back when ``trim_en`` was raised 1 us after the supply.

Cause: the reset switches make the opamp a follower, so its input common mode follows its output
common mode. Once the outputs run high, the PMOS input pair is cut off, the fixed first-stage
loads pull both first-stage outputs to ground, the NMOS second-stage pair turns off, and nothing is
left to pull the outputs down. Shorting the outputs to each other and the inputs to each other
instead removed the lock-up, but the output short (100 Ohm against the opamp's own drive) left
-44 to +31 mV across the outputs at release over 8 mismatch samples, which spread the searched code
from 6 to 15.

Fix: the follower reset stays, and two more transmission gates hold both outputs at ``vcm`` during
reset. The held replica now sits at 0.75 V, and the 8 mismatch samples of the trim bench gave codes
10 to 12 and 9.88 to 10.41 MHz at tt.

Filter opamps locked up at ss_cold
----------------------------------

The trim bench at ss_cold read 23.3 MHz at code 12 and 0.8 dB of attenuation at 20 MHz. All four
filter opamps sat with their outputs at 1.59 V and their first-stage outputs at ground.

Cause: the mechanism of the replica's lock-up above, through the filter's resistors. At ss_cold
``|Vth|`` of the PMOS input pair is 0.60 V, so an input common mode above about 0.9 V cuts the pair off,
and the fixed first-stage loads then hold the second-stage pair off.

Fix: a PMOS source of 40 uA into each first-stage output, more than the 30 uA fixed load, with the
controlled load widened to carry 70 uA. With the pair cut off, the first-stage outputs now rise and
pull the outputs down. Every corner then settles at 0.75 V, and the filter's operating point
converges with gmin stepping instead of through the transient fallback.

Slow operating point of the filter
----------------------------------

Before the fix above, every operating point of the filter failed Newton, gmin stepping and source
stepping, and ngspice fell back to a transient operating point of about 5 s. The stability bench took
130 s for one case of 24 AC runs.

Fix (bench): the stability bench finds the operating point once and starts every AC run from it
with ``.nodeset``, which brings a case down to 25 s with the same margins.

IM3 at ff_hot
-------------

IM3 read -49.8 dBc at ff_hot against -73 dBc at tt, with the upper product at 6 MHz the worse.

Cause: the feedforward pair's gates and drains sit at the same common mode, so its drains may swing
above it by only ``|Vth|`` before the pair leaves saturation. At L 0.35 um and ff_hot that is 0.12 V,
less than the two-tone peak of 0.13 V per side.

Fix: L 0.5 um (W 384 um) for the feedforward pair, which gives 0.21 V. IM3 reads -61.3 dBc at
ff_hot.

SUM phase margin after the longer feedforward pair
--------------------------------------------------

The larger feedforward pair loads SUM's summing node with about 1.5 pF, and SUM's loop read 44.0
degrees at tt with 0.5 pF across its feedback resistor.

Fix: the phase-lead capacitors were scaled to 1.5 pF across the feedback resistor, in the same
ratio, and the output common-mode Cc was raised from 150 to 250 fF, which the heavier load needed.
The worst differential loop reads 46.3 degrees (tt), and the worst second-stage common-mode loop
65.0 degrees (ff_hot).

Comparator memory with unit-segment loads
-----------------------------------------

The resistors of the opamp and the bias cell were rebuilt from the filter's unit segment (w=1,
l=6.53). The same change in the comparator, 50 kOhm loads of 20 segments, moved the flip point from
0.75 to 0.375 mV and left the decision high for a -0.25 mV residue that followed a +5 mV one at
ff_hot. Loads of 10 segments with twice the current gave the same result.

Cause: not found yet. The single narrow strips (w=0.35, l=49.2) show neither effect.

Fix: none yet. The comparator keeps its narrow strips, and the case stands in ``signoff/pending``.

Loss resistor in the opamp loop bench
-------------------------------------

The loop bench of the opamp read a differential crossover of 6.4 MHz.

Cause: a res_high_po of 1e6 um length was placed across each integrating capacitor as a "no loss"
element. Its substrate capacitance, about 100 pF, loaded the summing nodes.

Fix: the resistor was removed. The crossover reads 345 MHz with 53 degrees of margin.

Comparison read as output redirection
-------------------------------------

The comparator bench printed a flip point of 10 mV (no flip found) although the decisions flipped
between +0.5 and +1 mV.

Cause: ``>`` in an ngspice control line redirects output, so ``let high = level > half`` wrote to a
file named ``half``.

Fix: the comparisons use ``gt`` and ``lt``. The flip point reads 0.75 mV at all three corners.

Input common mode lost in the two-tone bench
--------------------------------------------

The first IM3 run gave -41 dBc with the tones compressed by 3.5 dB.

Cause: the two-tone sources were written as ``dc 0.75 sin(0 ...)``. The sine's own offset sets the
value in a transient, so the inputs sat at 0 V and INT1's summing nodes at 0.375 V.

Fix: the first sine of each side carries the 0.75 V offset. IM3 reads -74.2 dBc.

Phase margin rejected loops through other integrators
-----------------------------------------------------

The phase-margin reader refused the filter's loops because the loop gain was not positive at
100 kHz.

Cause: a break at INT2's output also opens the loop through INT3, so that loop gain starts at -172
degrees, set by the other integrator and not by the sign of the loop. The next failure made every
other loop of the filter start near -180 degrees as well.

Fix: the reader judges only the falls of the loop gain through one and keeps the worst margin, folded
into -180 to 180 degrees, so a loop of the wrong sign reads a negative margin. Tests cover both
orders of two crossovers and a loop that starts at -90 degrees.

Signal source left on in the stability bench
--------------------------------------------

INT1, INT3 and SUM showed a loop gain of -2 (6 dB at -180 degrees) up to a few MHz, and INT3 at
ff_hot and code 0 read 44.2 degrees at a crossover of 15 MHz.

Cause: the stability bench took the macro with its default 1 V differential AC source at the
inputs, so each Tian run had a second excitation beside the probe.

Fix: the stability bench holds the inputs at 0.75 V with no AC source. The same loops read 34 to
46 dB at 100 kHz and cross over only near 200 MHz (INT3 at ff_hot and code 0: 59.7 degrees at
184 MHz).

Reset unknowns in the logic testbench
-------------------------------------

The reset check counted 15 unknown outputs at 1 ns.

Cause: the testbench declared the reset pin low from time zero, which gives no falling edge, so the
asynchronous reset acted only at the first clock.

Fix: the testbench starts the reset pin unknown and drives it low at 1 ns, as a pad does at power-up.
No output is unknown after that edge.

Trimmed bandwidth spread under mismatch
---------------------------------------

Eight mismatch samples of the trim bench at tt gave 9.68 to 10.19 MHz after trim, a sigma of 1.6 %,
while the untrimmed filter at code 12 spread by only 0.24 %. At ss_cold and ff_hot the spread was
wider still.

Cause: the replica opamp's offset enters the trip twice, as 2·Vos/vref, and the opamp's
input-referred offset was 2.1 mV sigma (40 samples of ``tools/offset_budget.py``). The input pair
(W 136 um, L 0.5 um of pfet_01v8_lvt, whose matching constant is twice the other devices') and the
first-stage loads, which carried about the input pair's gm, shared it nearly equally.

Fix: the input pair is three times larger (W 408 um), the controlled loads run at L 3 um with eight
times the area, and the fixed loads and bleed sources carry less current at longer L. The opamp
reads 0.99 mV sigma over the same 40 samples. The budget is in ``doc/matching.rst``.

SUM loop margin
---------------

SUM's differential loop read 46.3 degrees at tt, 46.9 at ff_hot and 47.8 at ss_cold, which left
nothing for the capacitance that the drawn opamp adds.

Cause: the slow path (first stage into the NMOS pair) still matched the feedforward path near the
300 MHz crossover, because the first-stage outputs carried only about 0.6 pF. The phase of the sum
of the two paths then sat near -135 degrees there. The larger input pair raised the first stage's gm
and would have made this worse.

Fix: the NMOS second-stage pair runs at L 0.7 um with four times the gate area, which puts the
doublet of the two paths well below a crossover of about 180 MHz. The first-stage common-mode loop
then needed a larger fast path, 540 fF in place of 150 fF, against the controlled loads' larger gates.
The worst differential loop at tt reads 59.2 degrees (stability bench, schematic).

Comparator loads need not be unit segments
------------------------------------------

The pending row that asked for the comparator's loads to be built from the filter's unit segment
was dropped. Those loads only have to match each other, and they never set a ratio against R0. One
code step is about 14 mV at the comparator, while the flip point (0.75 mV) and the memory after a
+5 mV residue (0.25 mV) are far below it, so the narrow strips stay.

Extracted opamp too slow for the filter's benches
-------------------------------------------------

With the opamp's layout key set, one whole ``signoff run signoff/lowpass.toml`` took 46 minutes on 8
cores, and the stability bench did not finish within its 20 minutes at any corner.

Cause: Magic extracts every finger and dummy as a transistor of its own, 442 in the opamp against
the schematic's 33, so the five opamps bring about 2,200 BSIM4 instances into each deck. The filter
deck of the stability bench grew from 3,969 to 14,134 equations, and its operating point, which
each AC analysis repeats, from 1.2 to 8.6 seconds, nearly all of it in the devices' model
equations (``rusage all`` in ngspice, tt). The AC sweeps themselves took under a second.

Fix: the filter's configuration simulates the project's own extraction, ``layout/extract.py``
(``make layout``), which runs the same Magic extraction and merges each array of parallel fingers
into one device with their count as nf. With capacitance only, the fingers share their four nets, so
the circuit is the same; the kit's models bin on the finger width and scale mismatch with the whole
gate area. signoff matches that netlist against the schematic before it simulates it. The stability
bench at tt took 4 min 33 s on it (4 min 7 s on the schematic). The figures of both netlists are
compared in ``doc/layout.rst``.

Opamp model far from the transistors at ff_hot
----------------------------------------------

The first model, three tanh transconductors with linear output conductances, matched the
transistor filter's IM3 within 2.8 dB at tt and 0.9 dB at ss_cold, but read -75.5 dBc against
-57.7 dBc at ff_hot, 17.7 dB apart (``signoff sim`` of the model bench at each corner).

Cause: at ff_hot the feedforward pair's source sits only 0.32 V above the output common mode,
because ``|Vth|`` of the pfet is lowest there. In the output sweep with the inputs held, the output's
conductance rose by 15 % at 0.3 V difference and by 32 % at 0.4 V, against 1 % at tt. The device
on the side whose output rises nears triode, and the tail current moves to the other side. The
linear conductance had none of that.

Fix: the feedforward pair's tail is shared in the ratio of each side's drain factor,
tanh(vsd / vsat), with the pair's source voltage taken from the operating point. A first fit of
vsat and the conductance beside it by least squares over the whole sweep found two minima, and
took the one with a negative conductance. The fit now keeps the sweep's slope at zero exactly and
fits only the bend, and only saturation voltages that leave a positive conductance are candidates.
ff_hot then read -60.1 against -57.7 dBc (2.4 dB), tt 0.5 dB and ss_cold 2.1 dB.

Trim decision lags the replica's ramp at the cold corners
---------------------------------------------------------

At ss_cold_low and ff_cold_low the search dropped its last bit although the replica's output had
passed the reference (``make crossings``). A ramp deck put the comparator's lag at 4.4 % of the
window at ss_cold_low and 3.5 % at ss_cold, a CI corner.

Cause: the comparator's outer plate switches are minimum standard-threshold devices, nearly off
at 0.58 and 0.92 V at ss, 1.7 V and -40 C, so the plates trail the replica's ramp by about 3.7 ns.
At the CI corners the replica's own output of about 5 mV at the release of its reset cancels most
of it, so the trimmed bandwidth stayed within 9.96 to 10.15 MHz.

Fix: the comparator and the replica were mended together (``doc/matching.rst``, section "Decision
lag"). Native nfets in the plate switches, faster preamplifier stages and a wider latch bring the
lag under 0.11 % at every corner, and the replica's low-threshold reset gates remove the offset that
had cancelled it (trip bench, ``make trip``).

Replica started each window off zero
------------------------------------

The trip bench read the replica's differential output at 1.6 mV at tt and 4.9 mV at ss_cold just
before its reset opened, which moves the trip by up to 1.1 % of the window.

Cause: while the replica is held, the input resistor's 3.4 uA flows through the reset gates across
the arrays, and the standard-threshold gates are 733 Ohm each with both ends at 0.75 V at ss, 1.7 V
and -40 C.

Fix: low-threshold gates (nfet 20/0.15, pfet 20/0.35), 126 Ohm there, and drivers four times the
minimum for their larger gates. The held output reads 0.22 to 0.94 mV over the CI corners and the
crossings.

Comparator repeated its last decision
-------------------------------------

With the faster preamplifier a minimum latch repeated its last decision for 12 mV or more at the
second stage's output, about 0.4 mV at the input.

Cause: the output latch's input devices load set_n or reset_n by about 0.5 fF more on the side of
the last decision. High-threshold pfets there did nothing, and a longer input device made it worse.

Fix: cross-coupled pairs 16 times the minimum, an input pair of 8/0.35 and a long tail (1.68/0.5) that
lets the input pair integrate before the latch regenerates. About 2 mV is left at the second stage's
output, 0.07 mV at the input, and the comparator bench's -0.25 mV decision after +5 mV reads low at
every corner.

Comparator's lag overcompensated by its latch tail
--------------------------------------------------

A 0.42/2 latch tail moved the decision 0.65 ns after the ramp had passed the reference, on a
ramp deck outside the project's benches.

Cause: the tail's slow start delays regeneration, and the delay adds to the time at which the
preamplifier's output is judged.

Fix: a tail of 1.68/0.5, whose delay of about 0.35 ns cancels most of the preamplifier's 0.3 ns
lag.

Low-threshold auto-zero switches leaked at ff_hot
-------------------------------------------------

With lvt auto-zero pfets the lag was -0.7 ns at ff_hot against -0.1 ns elsewhere, and the second
stage's input sat 8 mV off the first stage's output.

Cause: at ff_hot ``|Vth|`` of pfet_01v8_lvt is 0.12 V, and on the ramp the stage input swung to within
about 0.1 V of the off gate, so the switch conducted.

Fix: minimum standard-threshold pfets.

Trip bench decided differently in its first window
--------------------------------------------------

At ff_hot and 1.7 V the trip bench stopped with every decision of its last pass high, although the
pass before had read low at the lowest window of that pass. The same happened at ff_hot with an
early comparator candidate whose preamplifier gain was 12.5.

Cause: each pass is a new transient, so its first window followed the power-up state and not a low
decision, and the comparator's memory of its last decision is about the size of the last pass's
0.05 ns step (0.2 mV at the input).

Fix: the bench starts every sweep with a window 20 ns short of the window, which always decides low,
so every window that counts follows a low decision. The present comparator's memory is about
0.075 mV at ff_hot. The bench can still stop this way if a later comparator's memory reaches the
bracket's edge, and it then fails rather than reading a wrong trip.

Passband peak from the integrators' excess phase
------------------------------------------------

After trim the gain dipped to -0.35 dB at 4 MHz and rose to +0.89 dB at 8 MHz, 1.25 dB peak to peak
from 0.1 MHz to 0.85·f3 at tt, against the prototype's 0.5 dB.

Cause: the drawn opamp crosses over near 150 MHz in the integrators, and an integrator's excess
phase raises the biquad's Q. The open bits' vss ties also loaded every output with up to 1.29 pF.

Fix: a MIM capacitor across each integrator's input resistors (70 fF per R0 of conductance), and
every idle plate tied to the output that it faces. The trim bench gives 0.45, 0.61 and 0.61 dB at
tt, ss_cold and ff_hot.

Lead capacitors of 75 fF per R0 drooped at ss_cold
--------------------------------------------------

With 75 fF per R0 the 10 MHz mode read 0.70 dB of ripple at ss_cold, all of it droop between 7 and
8.5 MHz, while ff_hot still peaked by +0.12 dB near 7 MHz.

Cause: the lead's zero follows the passives (res and cap high at ss_cold), while the excess phase
that it cancels follows the opamp's crossover. After trim the lead is relatively larger at ss_cold.

Fix: 70 fF per R0, which balances ss_cold (0.61 dB) against ff_hot (0.61 dB). 65 fF gave 0.66 dB at
ff_hot.

Lead capacitors widened the trip's spread over the corners
----------------------------------------------------------

Before the lead capacitors the search tripped at 10.03 to 10.04 MHz over the CI corners. With them,
and the replica's resistor re-centred to 5.96875 R0, the trip bench read 9.85 MHz at ss_cold
(code 2), 10.00 at tt and 10.17 at ff_hot (code 23). ``make mismatch`` then gave -3.1 % at ss_cold
and +5.1 % at ff_hot at three sigma, outside the goal of 4 %.

Cause: the lead's zero follows the passives while the excess phase that it cancels follows the
transistors, so it lowers f3 at a fixed code by more at ss_cold than at ff_hot. The replica, which
integrates a DC reference, does not see it, and the CI corners pair ss_cold with the low codes.

Fix: 2.5 fixed units (two units and a half unit) beside each of the replica's arrays, and the
replica's resistor cut to 5.625 R0 to keep tt in place. They make the replica's trip fall with the
code by about as much as the lead's residual falls from ff_hot to ss_cold. The trip bench then
reads 10.05, 10.02 and 10.03 MHz at ss_cold, tt and ff_hot, with the same codes. Within one
transistor corner the trip now rises with the code (``tracking_pct`` 5.0 % at tt, ``make scaling``),
so the crossings that pair ss with low passives or ff with high passives keep a spread of 4.05 %
(``make trip``). The item stays open in ``signoff/pending``.

Mismatch goal missed at tt and ss_cold after the replica's fixed units
----------------------------------------------------------------------

With the 2.5 fixed units ``make mismatch`` read -3.7 % and +4.3 % at tt and -4.7 % and +5.6 % at
ss_cold for the mean and three sigma of 30 samples, outside the goal of 4 %, while every sample lay
within -1.4 % and +2.9 %.

Cause: the nominal trip lies within a tenth of a code of a code boundary at tt (codes 10 and 11) and
at ss_cold (codes 1 and 2), and the replica opamp's offset moves about half the samples across it.
Two codes a step apart give a sigma of half the step; within one code the sigma is 0.27 %.

Fix: none yet. By an estimate from the same runs, no single centring of the replica keeps all three
corners far enough from a boundary with a step of 2 to 3.3 % and a trip sigma of about 0.3 code.
The goal stays open in ``signoff/pending`` as ``trim_mismatch_corners``.

Bias cell's first metal at the row ends and on small gates
-----------------------------------------------------------

The first drawing of the bias cell failed DRC on first-metal spacing at the ends of each row and on
first-metal area on the enable logic's cells.

Cause: the via on the guard ring's corner and the dummy's tie to the ring left a 0.07 um notch above
the ring, and an unused top gate contact of a minimum device (0.29 by 0.23 um) is under the minimum
area. The 3-finger and 13-finger mirror devices also could not interleave on a shared diffusion,
because an odd finger count ends on a drain that the next device cannot share.

Fix: the ring is tied to its net through the outer dummies' own metal, every top gate contact is
widened to 0.32 by 0.26 um, and every mirror, cascode and source finger is drawn on a diffusion of
its own, with the schematic's junctions changed to match. ``signoff run signoff/bias.toml`` then
passed.

Array code error from couplings to idle bottom plates
-----------------------------------------------------

The first drawn arrays missed both rows of ``signoff/cap_array.toml``. A floorplan with a stub and a
track for every unit in every column gap, and buses 0.6 um apart, read 1.07 LSB of code error and
323 fF of idle load at tt. A column-stripe floorplan (fixed units in the outer column pairs, bit 4
beside them, bits 0 to 3 in the centre, bridged islands with one track each, buses 3 um apart) read
0.32 to 0.42 LSB and 250 to 259 fF over the corners, against 0.25 LSB and 250 fF. The schematics
read 0.006 LSB and 97 fF.

Cause: a coupling from the a net (its bus and the switches' a stripes) to a bit's bottom plate
appears between a and b while the bit is off, since an idle bottom plate is tied to b, and is
shorted while the bit is on. The fixed part therefore read about 0.5 LSB too large against the bits,
and the error was a slope across the codes. The idle load was the bank's in the 10 MHz mode, where
the wiring from b and from the idle bottom plates to vss added about 160 fF to the switches'
junctions.

Fix: a fourth-metal tab from each bit unit's top plate over its own bottom plate (about 0.57 fF a
unit from b to that plate, which counts while the bit is on), shields on b between the fixed units
and bit 4 and between neighbouring buses, the corner spares on vss instead of b, and a shorter b
line down the centre gap. Both cells then read 0.13 to 0.16 LSB and 235 to 244 fF (``signoff run
signoff/cap_array.toml``). The tab first came 0.3 um from the bottom plate's strip, which the rules
allow only for fourth metal under 3 um wide, and was moved to 0.4 um.

Drawn arrays moved the trim off centre
--------------------------------------

With the drawn arrays of 4.41 um units in the filter, the search at tt ended at code 8 instead of
11 and ss_cold at code 0, the end of the array (``signoff sim signoff/lowpass.toml trim``).

Cause: the extracted unit is 44.8 fF at tt against the schematic's 41.6 fF, because the drawing adds
about 2.5 fF of fringe from each top plate to its own bottom plate and the bit units' tabs add
about 0.5 fF more.

Fix: the drawn unit is cut to 4.24 um and the bank's half unit to 2.70 um, which read 41.56 fF and
0.50 unit on the extraction (``signoff run signoff/cap_array.toml``). The search then ended at
codes 11, 2 and 23 at tt, ss_cold and ff_hot, as with the schematic arrays.

5 MHz ratio above its limit with the drawn banks
------------------------------------------------

The row ``half_bw_ratio`` read 0.5126 at ss_cold, 0.5075 at tt and 0.5043 at ff_hot with the drawn
arrays, against 0.49 to 0.51.

Cause: in the 10 MHz mode the idle bank's drawn load on each integrator output (about 237 fF against
97 fF on the schematic) slows the opamps, so the 10 MHz f3 falls short of twice the 5 MHz one, most
at the slow corner.

Fix: two more half units in opposite corners of the bank's grid, on its fixed part, which reads
29.4 units against the first bank's 28.5 with its half unit. A trial with two schematic MIMs in
their place read 0.5041, 0.5018 and 0.5001. The drawn bank reads 0.5051, 0.5024 and 0.5005 (``signoff sim
signoff/lowpass.toml trim --corner CORNER`` with every leaf block drawn).

Drawn comparator behind the replica's ramp
------------------------------------------

With the first drawing of the comparator in the filter, ``make trip`` read a lag of 2.11 % of the
window at tt (1.95 % at ff_hot, 2.16 % at ss_cold), against under 0.1 % with the schematic. The
search tripped at 10.17 to 10.20 MHz, about 2 % high, and ended within the bandwidth limits at
10.08 MHz (tt, code 10), 10.22 MHz (ss_cold, code 1) and 10.08 MHz (ff_hot, code 22).

Cause: each preamplifier output carried about 49 fF (stage 1) and 54 fF (stage 2) of wiring beside
its 27 or 21 kOhm load: the capacitor row lay below the switches, both loads of a stage shared one
ring away from the pair, and every trunk ran the cell's height in the side channels.

Fix: the bands follow the signal (plates, input capacitors, stage 1 between its loads, coupling
capacitors, stage 2 between its loads), and the preamplifier nodes have short trunks beside their
bands. The outputs then read 25 fF and 19 fF, and the lag 0.51 % (tt), 0.44 % (ss_cold) and 0.50 %
(ff_hot), with the search's trip at 10.00, 9.99 and 10.02 MHz and its codes 10, 2 and 22 (``signoff
sim signoff/lowpass.toml trip --corner CORNER``). The cell grew from 92.4 by 321.0 um to 119.2 by 271.0 um.

Trip bench's first window strobed before the plates moved
---------------------------------------------------------

With the drawn comparator, ``make trip`` stopped at ss_cold and ff_hot (and, for the redrawn cell,
at tt) with "the warm-up window -20 ns from the window decided high": the first decision after
power-up read high on a residue about 70 mV below the reference.

Cause: the bench ended auto-zero at its fixed time in every window, so the warm-up window, strobed
20 ns early, came 5 ns after auto-zero ended. The drawn delay chain and phase logic move the outer
plates later than that (13 ns at ss_cold on the first drawing), so the latch compared the reference
with itself and kept the output's power-up state. The search's own windows end auto-zero 25 ns
before the strobe and were not affected.

Fix: the bench ends the warm-up window's auto-zero as long before its strobe as the trim does. The
three corners then ran to the end.

Model IM3 off by 3 dB at ss_cold with the drawn arrays
------------------------------------------------------

With every leaf block drawn, CI on 8429b54 failed the row ``model_agreement`` at ss_cold: the
transistor filter read -84.6 dBc and the model filter -81.5 dBc, 3.03 dB apart against 3 dB. With
the schematic arrays the same corner read -81.7 and -79.4 dBc, 2.22 dB (``signoff sim`` at ss_cold
on a copy of ``signoff/lowpass.toml`` without the arrays' layout keys), and with the bias cell as a
schematic it read 3.03 dB again, so the arrays made the difference. The planted fault
``sum_bias_on_int3`` then could catch nothing, since its row failed without it.

Cause: the model's tanh transconductors were fitted to the whole sweep, which left their
third-order terms at zero 11 to 46 % above the opamp's at every corner. The model's own
distortion was therefore too large by a near-fixed amount. The drawn arrays lowered the transistor
filter's IM3 by 2.9 dB and the model filter's by 2.1 dB (why was not taken apart), so the same
excess counted for more dB.

Fix: each tanh takes its knee and peak from the sweep's first- and third-order terms within 40 mV
of zero (``measure/fit.py``, ``small_signal_tanh``). The row then read 0.23, 1.62 and 2.49 dB at tt,
ss_cold and ff_hot (``signoff sim signoff/lowpass.toml model --corner CORNER``).

CI over its CPU budget with every leaf block drawn
--------------------------------------------------

CI on a clean clone of 795554d passed, but took 180.6 CPU minutes (37 min 56 s on 8 cores) against
the project's 160.

Cause: the stability bench finds the replica's operating point at the end of a 2 us transient from
power-up, which keeps only its last 2 ns. ngspice caps the step at (tstop - tstart) / 50 unless a
maximum is given, so the 1 ns step asked for became 40 ps: 50,011 steps and about 92 s for each of
the four replica cases at each corner, and again in the planted fault that reruns the bench.

Fix: the transient gives its maximum step, 1 ns (``measure/ngspice.py``). The same case took 2,019
steps and 4.8 s, and the stability bench at tt took 2 min 40 s against about 8 min, with every margin
equal to CI's to the last printed digit (``signoff sim signoff/lowpass.toml stability --corner tt``).

CI's CPU time over budget on a second run of the same benches
--------------------------------------------------------------

CI on c1e5468 took 134.2 CPU minutes; CI on 29f2dfa, with the same circuits and benches, took
168.1, against the project's 160. Both ended SIGNOFF PASS.

Cause: the machine's CPU time for the same work varies by about a quarter from run to run (the trim
bench's runs averaged about 137 s in the second CI run against 92 to 123 s for one such run beside
at most three others), and the benches leave no margin for it. The trim bench's 27 runs, each a
search of the whole macro at 0.5 ns steps, are the largest share. A larger maximum step (1 ns)
was tried on one search at tt and did not shorten it (2 min wall against 1.5 to 2 min).

Fix: the searches of the mismatch samples, the IM3, noise and model benches and their faults run
on a deck of the trim branch alone (bias cell, replica, comparator and trim_sar), and only the trim
bench's three nominal runs search the whole macro. CI on a clean clone of e4e2eba took 90.6 CPU
minutes (16 min 3 s on 8 cores) with the mode-change bench's two new samples, under the 110 that
the item asked for, and ``ci_cpu_time`` left the pending list. A second run, on c5dd44d, took 68.2
CPU minutes (12 min 0 s).

Released replica's gates left floating in the stability bench
-------------------------------------------------------------

With the replica's offset stored at reset (``circuits/replica.spice``), the stability bench's
released replica case failed to read its loop margin at ff_hot.

Cause: once released, each opamp input of the replica reaches the circuit only through its storage
capacitor, so a DC operating point leaves it floating. ngspice put both gates near 0.35 V at ff_hot,
where the input pair is cut off and the loop gain never falls through one.

Fix: the bench's released case adds 1 GOhm from each gate to the output that feeds it back in reset
(``benches/stability.py``, ``gate_paths``), a DC fixture whose pole with the storage capacitors
lies near 16 Hz, four decades below the sweep. The released replica then read 63.5 degrees worst at
ff_hot, 64.3 at tt and 68.0 at ss_cold (CI on e4e2eba); the held replica, a follower through its
storage capacitors, is the bench's worst case at 49.8 degrees at ss_cold.

Mode-change rows that could not fail
------------------------------------

The mode-change rows read 3e-6 mV against their limit of 10 mV in CI at every corner.

Cause: the bench held both inputs at the common mode, so an idle unit's plates and an active unit's
plates all sat at the common mode and switching a bank in or out moved no charge. By symmetry the
outputs could not move, whatever the switches did.

Fix: the bench drives 300 mV of differential DC into the filter, so the integrators hold charge
when the second bank switches in. The differential output now jumps by up to 191 mV when half_bw
rises and settles to within 0.0013 mV in 2 us, at tt on the nominal run and on two mismatch
samples (``signoff sim signoff/lowpass.toml mode_change --corner tt``). The samples are rows of
their own (``mode_change_differential_mismatch``, ``mode_change_common_mode_mismatch``).

Resistor noise compared with 10 kOhm
------------------------------------

When the unit segment was shortened to re-centre the code map (R0 9.45 kOhm at tt), the noise
bench's check that the poly resistors make noise would have read about 0.972 against 1.000, by
arithmetic (the square root of 9.45 over 10); it was not run so.

Cause: the check divided R0's noise by that of an ideal 10 kOhm resistor, R0's value at tt before,
and not by that of R0's own resistance at the corner.

Fix: the noise bench's resistor deck takes R0's resistance from a second R0's DC current and
compares against 4kT times that (``benches/noise.py``).

Trip bench undecided at the edge of its bracket
-----------------------------------------------

``make trip`` on e864e67 failed at ff_hot: "every decision is high from 99.525 to 100.025 ns".

Cause: each refining pass of the strobe sweep began at the low edge of the bracket that the pass
before had found. At ff_hot the trip lay within 0.05 ns of that edge, 99.525 ns, whose decision was
low in the second pass and high as the first window of the third, so the third pass had no low
window to start from.

Fix: each refining pass starts one step of the pass before below its low window and spans two such
steps (``benches/trip.py``, ``trip_window``). The same corner then read a trip window of 99.55 ns
(``signoff sim signoff/lowpass.toml trip --corner ff_hot``); the other seven corners of the failed
run, whose passes each began low, stand as they read.

ff_hot's mismatch samples split between two codes after offset storage
----------------------------------------------------------------------

With offset storage and 23.667 segments in the replica's resistor (a working copy, not committed),
``make mismatch MISMATCH_CORNER=ff_hot`` put 14 of 30 samples at code 24 and 16 at code 25: mean and
three sigma -1.07 and +4.92 %, over the goal of 4 %, while tt and ss_cold kept every sample on one
code.

Cause: the nominal part's trip at ff_hot lay 0.06 of a code above the boundary of codes 24 and 25
(``make trip``: 98.0 ns at code 24).

Fix: the replica's resistor is 23.556 segments, which moved the three CI corners' trips to 0.48,
0.77 and 0.24 of a code above their boundaries. At ff_hot 6 samples of 30 still end at code 24,
which reads +3.99 %, inside the goal by 0.01 % ("Matching and the trim's error budget", section
"Offset storage and the centred code map").

Trip spread over the CI corners lost with the fixed units
---------------------------------------------------------

``make trip`` on e864e67 spreads by 4.03 % over the CI corners, against 0.26 % on the design before,
where it had met the project's goal of 0.3 % over those corners.

Cause: the replica's 2.5 fixed units, removed to give it the array's whole span, had tilted its
trip with the code, and the CI corners pair slow transistors with low codes and fast ones with high
codes, so the tilt cancelled a spread that in fact follows the transistor corner (the filter acts
as if it held about one unit more at ss_cold, the replica about two more at ff_hot, ``make
scaling``). Over every corner the spread was 4.60 % with them and is 4.02 % without.

Fix: none in this design; the goal stays open as ``trim_corner_spread``, with comparing at half the
swing or a replica opamp whose gain holds at the swing named as the ways at the ff_hot part.

en low left the macro drawing current
-------------------------------------

Before power-down was built, the standby bench (``signoff sim signoff/lowpass.toml standby --corner
tt`` on the circuits of 23d62b9, with the bench added) read 4.05 uA 10 us after en fell, with the
iref pin at 1.0 V and both outputs at 1.15 V.

Cause: en turned off only the bias cell's filter outputs. Their lines, each a diode-connected pfet
with the gates of an opamp's mirrors on it, floated and decayed through their own diodes, the
tester's 10 uA still flowed through the bias core, and nothing held the outputs.

Fix: en low steers iref to vss, pulls every output line to vdd and every cascode gate to vss, holds
the filter's outputs at vss and trim_sar in reset. The same bench reads 0.015 uA at tt and 1.59 uA
at ff_hot on fc523cb, with iref at 8 mV and the outputs at 11 to 12 mV.

A stale trim_sar image searched code 31
---------------------------------------

The first search after en was added to trim_sar's ports ended at code 31 (6.97 MHz) at tt although
the comparator decided low at every strobe.

Cause: the bench ran the Icarus image built before the change. d_cosim maps the ports by position,
so en landed on trim_start and trim_start on comp_out, which then read high at every bit.

Fix: ``make rtl`` before the bench, as ``make all`` and CI do. The search then found code 13.

Repeated time points in a search record
---------------------------------------

In ``make crossings`` at ff_cold_low, mismatch sample 4 of the trim bench stopped with "time must
rise": its search record held four pairs of equal time points.

Cause: ngspice's wrdata prints six significant digits by default, so time points less than 1 ps
apart near the logic's edges (the smallest step was 2.5 fs) were written as the same time.

Fix: every bench that reads a transient record sets ``numdgt=12``. The same sample's record then
rises at every point.

The 5 MHz passband drooped at ff_hot_high with an equal second lead
-------------------------------------------------------------------

With the second lead capacitor of each integrator input equal to the first, ``make crossings`` read
0.74 dB of ripple in the 5 MHz mode at ff_hot_high (ff, 1.9 V, 85 C, resistors and capacitors high),
over the project's 0.7 dB, while every CI corner held (0.42 to 0.63 dB).

Cause: the passband fell monotonically to its edge there, too much lead for a fast opamp against the
slowest RC. The lead that the half bias needs depends on how far the opamp's crossover lies above
the filter's poles, which the corner moves.

Fix: three trials of the trim bench at tt, ss_cold, ff_hot and ff_hot_high (``signoff sim``, 5 MHz
ripple and ratio): an equal lead gave 0.42 / 0.63 / 0.55 / 0.74 dB and ratios 0.494 to 0.499, half
of it 0.53 / 0.44 / 0.67 / 0.52 dB and 0.500 to 0.506, three quarters 0.45 / 0.52 / 0.61 / 0.63 dB
and 0.498 to 0.502. The second lead is three quarters of the first.

The 5 MHz wake-up missed 2 us with 10 pF on iref
------------------------------------------------

With 10 pF from iref to vss, ``signoff sim signoff/lowpass.toml wake_iref --corner ss_cold`` (the
bench's command run with ``--iref-pf 10``, on the circuits of 2693ffe, extracted leaf blocks) read
23.6 mV of differential error 2 us after en rose in the 5 MHz mode, settled within 10 mV after
2134 ns; the 10 MHz mode held (0.088 mV, 1557 ns).

Cause: the 10 uA must charge the pin's capacitance to the bias cell's operating voltage before any
bias line carries current, about 0.1 us per pF at ss_cold, on top of the 1170 ns that the 5 MHz
mode takes from an ideal source.

Fix: the pin tables allow at most 5 pF, which the bench ``wake_iref`` runs at every corner (1669 ns
at worst, CI on 10829e0).
