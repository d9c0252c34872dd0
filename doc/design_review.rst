Design review
=============

The plan of the macro was reviewed before design work started, by reading and arithmetic only, and
fixed where a case failed. A second set of cases was raised later against the same plan. The table
keeps each case that held, what was changed, and what covers it now. A cover marked "not built yet"
names a part that stands in ``signoff/pending``.

Cases 17 to 19 came from a review of the drawn opamp and the datasheet, measured on the landed
design. Cases 20 to 23 came from the review of the plan's change for the response shape and the
5 MHz mode (the architecture's design review, section "Review of the plan change for the response
shape, the 5 MHz mode and the next drawn blocks", its cases 9 to 12), which was made by reading,
arithmetic and a first-order model before the change was built.

Cases 24 to 28 came from the review of the plan's change for the last leaves, power-down, the
mode's bias and the whole macro (the architecture's design review, section "Review of the plan
change for the last leaves, power-down, the mode's bias and the whole macro", its cases 13 to 17),
made by reading and arithmetic before any of it was built. Cases 29 to 33 are the repairs that a
review of the 5 MHz mode and the drawn leaves asked for, measured on the landed design (7b35f91)
from CI's tables and waveforms.

Cases 34 to 38 came from a review of the built design's change for power-down and the mode's bias
(en low as a whole power-down, the bias cell's filter outputs in two legs, the opamp's switched
reference resistor, the second lead capacitors, trim_sar reset by en), made by reading and arithmetic
from the specification and the changed plan alone, before the change was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A differential-difference comparator sees the whole 0.4 V reference across each input pair at
       its trip, so both pairs are steered hard and tail mismatch decides the bit. The search then
       ends at code 0 or 31, and at ss_cold neither pair type has headroom at that input level.
     - serious
     - The comparator is capacitively coupled and auto-zeroed. Its input capacitors hold the
       reference during reset and integration and move to the replica outputs before the strobe, so
       the preamplifier only sees the residue at its own common mode.
     - ``make comparator``, outside CI: flip point with the residue swept by ±5 mV around a 0.4 V
       reference, 0.75 mV at tt, ss_cold and ff_hot. In CI, the trim bench's code at every corner.
   * - 2
     - The replica loaded the reference string only while it integrated, so the integrated
       reference was low by the string's resistance over 59 kOhm, and an input switch added its own
       corner-dependent resistance.
     - serious
     - No switch in the replica's input path. The input resistors stay on vref in every phase, and
       integration runs from the release of the reset switch to the strobe.
     - Trim bench, figures ``vref_window_mv`` and ``vref_strobe_mv`` (equal within 0.4 mV).
   * - 3
     - The replica opamp's offset enters twice, once as the output left by the reset and once in the
       integrated current, so the trip moves by 2·Vos/vref (1.8 % at 3 sigma for 1.2 mV).
     - serious
     - Budget line added, and the trimmed bandwidth is judged on 8 fixed-seed mismatch samples.
     - Row ``bandwidth_mismatch``.
   * - 4
     - The bias cell sank current while the opamp's pin expected current in, so nothing sourced the
       bias and every tail was off.
     - serious
     - One direction everywhere: the bias cell sinks 10 uA out of each ``ibias`` pin, and the opamp
       takes it in a diode-connected pfet.
     - Rows ``supply_current`` and ``startup``.
   * - 5
     - With resistive feedback only, SUM's feedback factor is 0.475 and the summing node's parasitic
       (0.3 to 0.5 pF) adds a pole at 67 to 112 MHz, leaving 26 to 38 degrees of margin.
     - serious
     - A MIM capacitor across every SUM resistor in the coefficient ratio, so the feedback factor is
       flat. The first circuit needs 1.5 pF across R_f, because the opamp's input pairs load the
       summing node with about 1.5 pF.
     - Row ``loop_phase_margin``, probe on SUM at codes 0 and 31.
   * - 6
     - The fuse multiplexer also fed the replica, so a fused part searched again kept the replica at
       the fuse code and returned 0 or 31. A doubled replica in a later 5 MHz mode would trip below
       the array's floor.
     - serious
     - The replica's arrays take the search register only and stay single size in every mode. The
       fuse multiplexer drives the filter's arrays only.
     - Logic bench case with ``fuse_valid`` high during a search. In the 5 MHz mode the replica keeps
       its single arrays, and the trim bench takes both modes' AC at the one searched code (rows
       ``half_bandwidth`` and ``half_bw_ratio``).
   * - 7
     - A code fused at 27 C drifts with res_high_po's temperature coefficient by +3.5 % at -40 C and
       -2.8 % at 85 C. The bandwidth row trims at each corner and so does not see it.
     - serious for the product
     - Drift stated in the tester procedure and the datasheet, from a make target that searches at
       27 C and holds the code at both ends. The search can also run in the system at power-up.
     - ``make drift`` on the fitted model, recorded in the tester procedure and the datasheet.
   * - 8
     - INT1's summing node sits between the input and output common modes, so an input common mode
       of 0.80 V leaves the feedforward tail 0.155 V at ss_cold, and body effect would take 40 mV
       more.
     - minor
     - The feedforward pair sits in its own n-well tied to its source, and every tail runs at a
       V_dsat of 0.10 to 0.12 V.
     - ``make crossings``: input common mode 0.70 and 0.80 V at ss_cold, with the headroom of every
       tail, IM3 and the stability bench (``doc/crossings.rst``).
   * - 9
     - The second common-mode loop's probe left its fast path closed: with Cc on the controlled
       gates, breaking between ``cm2_out`` and ``cm2_gate`` cut only the slow path, so a ringing
       loop read nearly 90 degrees.
     - serious
     - Cc ends on the ``cm2_out`` side inside the opamp and only the controlled tail gates sit on
       ``cm2_gate``, so the break cuts both paths.
     - Row ``cm2_phase_margin`` (stability bench) and ``benches/opamp_loops.sp``. The planted fault
       that removed Cc was dropped when the opamp was drawn, because a schematic patch no longer
       reaches the drawn opamp's own sign-off.
   * - 10
     - The delay of the replica and comparator at the trip was not budgeted. Each nanosecond of lag
       in the 100 ns window costs 1 %, and the reset switch leaves vref·Ron/59 kOhm at the output,
       1 % per 590 Ohm.
     - serious
     - The reset switch is a low-threshold transmission gate of 126 Ohm at ss, 1.7 V, -40 C, and the
       comparator's plate switches are native nfets. The trim bench prints the time constant that
       the replica showed in its last window (``replica_tau_ns``), and the trip bench the window at
       which the decision turns.
     - ``make trip``: the comparator's lag under 0.11 % of the window and the replica's held output
       under 1 mV at the CI corners and the crossings (``doc/matching.rst``, section "Decision
       lag"). The trip's remaining spread over the crossings is open in ``signoff/pending``.
   * - 11
     - The trim added spread under mismatch: 8 samples at tt gave 9.68 to 10.19 MHz after trim
       (sigma 1.6 %) against 0.24 % untrimmed, because the replica opamp's offset of about 2 mV
       sigma enters the trip twice.
     - serious
     - The opamp's input pair and first-stage loads were sized for matching (``doc/matching.rst``).
       The opamp reads 0.91 mV sigma over 40 samples, and the trimmed bandwidth's spread at tt fell
       to 0.76 % sigma (``make mismatch``, 30 samples, drawn opamp).
     - Rows ``bandwidth_mismatch`` (tt) and ``bandwidth_mismatch_corners`` (ss_cold and ff_hot, 8
       samples each, every sample), ``make mismatch`` (30 samples at tt) and ``make offset-budget``.
   * - 12
     - SUM's loop margin was 46.3 degrees on the schematic, with nothing left for the capacitance
       that the drawn opamp adds.
     - serious
     - The NMOS second-stage pair has four times the gate area, which moves the slow path's
       doublet well below crossover, and the first-stage common-mode Cc is 540 fF.
     - Row ``loop_phase_margin`` on the drawn opamp in CI, ``make crossings``, and the planted
       fault ``no_sum_phase_lead``, which must fail that row.
   * - 13
     - The CI corners pair res high with cold and res low with hot, which partly cancel through
       the resistor's temperature coefficient, so the trim range's ends were not run.
     - serious
     - The extremes run as crossings with 8 samples (ss, 85 C, res and cap high; ff, -40 C, res and
       cap low). The replica resistor was shortened to 5.6875 R0, which also moves every code up
       by about half a step.
     - ``make crossings`` (``doc/crossings.rst``).
   * - 14
     - The unit resistor segment (w=1 um) was not one of the kit's characterised widths, and
       Magic's generator does not draw it.
     - minor
     - The segment is w=1.41 um, l=9.65 um (2.50 kOhm at tt, within 0.3 % of the old one at the
       resistor corners), in every block.
     - LVS of the drawn opamp (``signoff/opamp.toml``) and every row of ``signoff/lowpass.toml``.
   * - 15
     - A pending item asked for the comparator's loads to be unit segments, which is no limit: they
       must match each other, and one code step is about 14 mV at the comparator.
     - minor
     - Item dropped, with its reason in ``doc/failures.rst``.
     - ``make comparator``.
   * - 16
     - The filter and replica netlists spelt out about 400 resistor segments line by line.
     - minor
     - The chains are small subcircuits in ``circuits/resistors.spice``, and the plain decks share
       the macro's pin ties in ``benches/idle_macro.sp``.
     - Every bench, unchanged figures before and after the change (trim, startup, supply,
       stability at tt).
   * - 17
     - The passband after trim was 1.25 dB peak to peak from 0.1 MHz to 0.85·f3 at tt (1.22 at
       ss_cold, 1.24 at ff_hot) against the prototype's 0.5 dB, with a peak of +0.89 dB near 8 MHz.
       The opamp crosses over near 150 MHz in the integrators, and their excess phase raises the
       biquad's Q.
     - serious
     - A MIM capacitor across each integrator's input resistors, 70 fF per R0 of conductance (45 fF
       across INT1's input, 70 fF across each input of INT2 and INT3). Its zero at 1/(R·C) does not
       depend on the array, so it holds in both modes. The damping and feedback resistors get none,
       because a capacitor there only adds to the integrating capacitance. 75 fF per R0 gave 0.70 dB
       at ss_cold, where the lead is too much, and 65 fF gave 0.66 dB at ff_hot, where it is too
       little (AC at fixed codes, scratch decks).
     - Own rows ``passband_ripple`` and ``half_passband_ripple`` (at most 0.7 dB, every corner),
       measured by ``measure.response.passband_ripple_db``.
   * - 18
     - An open bit's bottom plates were held at vss while its top plates face the integrator's
       output, so at code 0 each output carried 31 idle units (1.29 pF) and the loaded crossover
       moved with the code.
     - serious
     - Every switched-out plate is tied to the output that its top plate faces, through a minimum
       low-threshold nfet. One ``switch_driver`` per code line drives the bit switches and the ties
       of all six arrays from a cross-coupled nor pair, so a bit switch and its tie are never on
       together.
     - Rows ``passband_ripple``, ``loop_phase_margin`` and ``half_loop_phase_margin`` at codes 0
       and 31, and the mode-change rows.
   * - 19
     - The opamp's schematic gave several arrays another finger count than the layout draws (the
       input pair nf=24 against 32 drawn, the second-stage tail 12 against 32, the controlled loads 6
       against 4). LVS passed because it compares merged widths.
     - minor
     - The schematic states the drawn W, L and nf of every array, with junctions for those fingers.
     - ``signoff/opamp.toml`` (LVS, DRC and its row) passed on the new schematic. The filter's benches
       simulate the extracted opamp and do not see the schematic. ``make offset-budget`` moved in
       its third digit (budget 1.144 to 1.142 mV).
   * - 20
     - The second bank hangs from every integrator output in the 10 MHz mode. With its plates held at
       vss it would put all 59.5 units (2.48 pF) on each output, cut the crossover to about 0.4 of
       today's and bring back 1.3 to 1.6 dB of ripple. Raising half_bw would dump up to 1.9 pC into
       each summing node.
     - serious
     - The second bank's plates are tied to the output like the first bank's (case 18), so an idle
       unit holds no charge and leaves only junctions.
     - Own rows ``passband_ripple`` (10 MHz mode, with the idle bank), ``half_passband_ripple``,
       ``mode_change_differential`` and ``mode_change_common_mode``, and on the drawn banks the row
       ``idle_load`` of ``signoff/cap_array.toml`` (at most 250 fF from the output side to vss and
       the gate lines).
   * - 21
     - Removing the passband peak lowers f3 at a fixed code by about 3 %, while the replica's input
       resistor had been shortened to absorb the peak. The lowest mismatch sample at ff_hot would fall
       to about 9.5 MHz.
     - serious
     - The lead lowers f3 at a fixed code by about 4 % at tt, more at ss_cold and less at ff_hot.
       Each of the replica's arrays gets 2.5 fixed units beside it and its input resistor is
       5.625 R0, which holds the trip at 10.02 to 10.05 MHz over the CI corners. The measured shift
       replaces the shape term of the trim budget (``doc/matching.rst``).
     - Rows ``bandwidth``, ``bandwidth_mismatch`` and ``bandwidth_mismatch_corners``, ``make trip``,
       ``make mismatch`` at tt, ss_cold and ff_hot, ``make crossings``.
   * - 22
     - A Q resistor predistorted for the excess phase fits one f0. In the 5 MHz mode it would
       overcorrect, and f3 would land 1.2 to 2.0 % below half the trimmed 10 MHz figure.
     - serious
     - The lead capacitors of case 17 cancel the excess phase where it arises, and the prototype's
       resistors stay.
     - Own rows ``half_bw_ratio`` (0.49 to 0.51 at the searched code, every corner) and
       ``half_passband_ripple``.
   * - 23
     - The 5 MHz rows add about 65 CPU minutes to CI, which at 2 cores would pass CI's limit.
     - minor
     - The 5 MHz AC comes from the trim bench's own deck after its one search. Its IM3 runs at tt
       and ff_hot only and its noise at tt only, each as a bench of its own so that signoff runs it
       only at those corners. CI is held to 160 CPU minutes.
     - README, CI's time and CPU minutes.
   * - 24
     - In power-down (en low) the opamps' bias lines would float and decay through their own diodes,
       drawing tens of microamps for microseconds, while iref would forward-bias a junction into
       vdd and make the standby current read negative, a false pass.
     - serious
     - en low steers iref to vss, pulls every bias line to its rail and holds trim_sar in reset;
       the standby current is read from a transient that enters power-down from the working filter.
     - Rows ``standby_supply`` (tt) and ``standby_supply_hot`` (ff_hot), read 10 us after en falls
       from the working filter with the iref pin's voltage printed, ``sleep_output_level``, the wake
       rows in both modes at every corner, the logic bench's power-down cases (CI), and the bias
       cell's own power-down rows (``signoff/bias.toml``). Before the change the standby bench read
       4.05 uA at tt with iref at 1.0 V and the outputs at 1.15 V. The planted fault
       ``floating_bias_line`` leaves INT2's line floating and is caught by ``standby_supply``, which
       reads 1.035 uA with it at tt (``signoff sim`` on a copy with the patch; CI on 61676e9 caught it).
   * - 25
     - Drawing the parents would hide the opamps' loop pins from the stability bench and the filter
       netlist from the circuit faults, and a search on part of one extracted cell is impossible.
       Moving every search off the filter would leave no run of the filter and the logic together.
     - serious
     - The search runs on a deck of what it uses (bias cell, reference string, replica, comparator,
       trim_sar), and one search of the whole macro stays at each CI corner without mismatch. The
       parents, their hierarchical extraction and the paired layout faults are part of the macro's
       layout.
     - The trim bench's nominal runs (rows ``function_typical`` and ``bandwidth``) search the whole
       macro; mismatch samples and the IM3, noise, model and trip benches search the short deck
       (case 29). The parents are not built yet: ``macro_layout`` in ``signoff/pending``.
   * - 26
     - Halving the opamps' bias in the 5 MHz mode would halve the opamp's own I·R reference and put
       the first stage's tail at the edge of triode at ss_cold; the crossover would fall while the
       lead zero stays, raising the ratio of the two modes' bandwidths to about 0.51.
     - serious
     - The reference resistor doubles with half_bw and a second lead capacitor per input switches
       with the mode; only the filter's opamps are halved.
     - Rows ``half_bw_ratio``, ``half_passband_ripple``, ``half_im3`` (now at tt, ss_cold and
       ff_hot), the 5 MHz loop margins, ``half_model_agreement`` and ``half_supply_current`` (CI); the
       headroom bench prints every tail in both modes, and runs with ``--schematic`` at ss_cold in
       ``make crossings``. The second lead capacitor is three quarters of the first: an equal one
       drooped the 5 MHz passband to 0.74 dB at ff_hot_high ("Design failures"), three quarters
       read 0.45 to 0.61 dB over the CI corners and 0.63 dB there, with ratios of 0.498 to 0.502
       (trim bench, extracted leaf blocks).
   * - 27
     - Storing the replica opamp's offset at reset removes only the integrated current's share of
       the trip error; the output still starts at the offset. The clamp's on-resistance carries the
       input resistors' current and its drop is stored as offset, and a storage capacitor that is
       not large against the input pairs' gates changes the replica's loop.
     - serious
     - 10 pF a side of storage (about four times the 2.4 pF of gate that the input and feedforward
       pairs put on each input), one low-threshold clamp across the summing nodes (81 Ohm at tt,
       126 Ohm at ss, 1.7 V, -40 C: 0.45 mV stored, 0.11 % of the reference), the start term
       budgeted in ``doc/matching.rst``, and the stored noise taken from ``.noise`` (``make
       replica-noise``: 90 to 105 uV over the CI corners, 0.021 to 0.029 % of the trip).
     - ``make mismatch`` at tt, ss_cold and ff_hot, ``make trip``, ``make scaling``, ``make
       replica-noise``; in CI the mismatch rows and the held and released replica's loop
       margins in the stability bench.
   * - 28
     - With the replica's 2.5 fixed units its span is 2.016:1 while the corners and crossings need
       about 2.01:1, so re-centring tt alone puts ff_hot_high and ss_cold_low on the ends of the
       array.
     - serious
     - The fixed units are gone, so the replica has the array's whole span (59:28). The unit segment
       is shortened (l 9.05 um, 2.36 kOhm at tt) so that the filter's code map sits on the geometric
       middle of what the corners and crossings need, with the lead capacitors scaled to keep their
       time constant, and the replica's resistor is 23.556 segments (22 in series, then two beside
       seven), which keeps each CI corner's trip off a code boundary. This undoes the fix of case 21,
       whose fixed units had held the CI corners' trip together by tilting it with the code.
     - ``make crossings`` in both modes with the codes printed (``doc/crossings.rst``), ``make trip``
       (``doc/matching.rst``).
   * - 29
     - Every search deck carried the filter's four opamps and twelve arrays through 3.4 us of
       transient, though the search reads only the replica; the trim bench's runs were the largest
       share of CI, which missed its CPU budget on one run.
     - serious
     - The short search deck (``benches/trim.py``, ``search_deck``) holds the bias cell, the replica
       with its arrays and drivers, the comparator and trim_sar in Icarus, with the macro's sources
       and wire loads. The filter follows in the AC deck at the searched code.
     - ``make short-search`` runs both decks at tt (outside CI): on the circuits of e4e2eba both
       searched code 13 with the same window and reference figures to the last printed digit, in
       22.1 s against 120.5 s beside other runs. The README's CI table gives each bench's time.
   * - 30
     - The replica opamp's offset split the mismatch samples between two codes at tt and ss_cold,
       so their mean and three sigma reached -3.7 / +4.3 % and -4.7 / +5.6 %.
     - serious
     - Input offset storage (case 27).
     - ``make mismatch`` at tt, ss_cold and ff_hot (``doc/matching.rst``, section "Offset storage
       and the centred code map").
   * - 31
     - The code map sat low: tt searched code 10, ss_cold 2 and ff_hot 22, and two crossings ended at
       code 0, ff_hot_high at 9.63 MHz because the array ran out there.
     - serious
     - Case 28.
     - ``make crossings``, ``make trip``.
   * - 32
     - The mode-change rows held both inputs at the common mode, so no charge could move when a bank
       switched and the rows could not fail (3e-6 mV against 10 mV).
     - serious
     - The bench drives 300 mV of differential DC, and the rows run on two mismatch samples at tt as
       well as at every corner. The peak excursion is printed for the datasheet.
     - Rows ``mode_change_differential``, ``mode_change_common_mode`` and their ``_mismatch`` rows
       (CI).
   * - 33
     - The reference dips by about 80 mV after each strobe at ss_cold and recovers before the next
       release, with its cause and margin unstated.
     - minor
     - Traced to the comparator's outer plates, which leave the replica's outputs (at the common mode
       once the replica is reset) for the reference when auto-zero begins: comp_az rises 25 ns after
       the replica's reset closes, and the dip follows it by about 13 ns. The trim bench prints the
       dip and the margin left before the next release at every run.
     - Figures ``vref_kick_mv`` and ``vref_margin_ns`` of the trim bench (CI), ``doc/matching.rst``,
       section "The reference's kick".
   * - 34
     - At half bias each opamp delivers the same output current as in the 10 MHz mode (the resistors
       are the same, and the doubled capacitors at half the frequency draw the same current), so
       the signal current is twice the fraction of the feedforward tail and a tanh stage's third
       order grows about 12 dB, to about -46 dBc in the 5 MHz mode.
     - serious
     - No change before measuring. A schematic trial on 7b35f91 had read -54.4 dBc at ff_hot, and
       the loop gain at the halved tones is higher. The row ``half_im3`` now holds at ss_cold too,
       and a bias of three quarters was kept as the fallback.
     - Row ``half_im3`` at tt, ss_cold and ff_hot (CI); ``make iip3-sweep`` in both modes.
   * - 35
     - With en low and the 20 MHz tester clock still running, trim_sar's flip-flops and clock
       buffers draw about 4 to 5 uA, four times the standby limit at tt.
     - serious
     - The tester stops the clock while en is low, and the standby figure is given for a stopped
       clock. trim_sar runs in Icarus in every bench, so its current is not in any simulated figure.
     - ``doc/tester_procedure.rst`` (standby test) and the datasheet's modes table.
   * - 36
     - With en low the comparator is unbiased, so its output could rest between the rails and make
       trim_sar's first gate conduct through both devices.
     - minor
     - None needed: the comparator's output is a static latch and inverter, and with comp_strobe
       low (trim_sar in reset) the latch's reset pfets hold both its inputs high, so the output rests
       at a rail.
     - Row ``standby_comparator_output``: comp_out's distance from the nearer rail 10 us after en
       falls, at every corner (CI).
   * - 37
     - en low resets trim_code, so a searched code that has not been fused is lost when the tester
       powers the macro down before reading it.
     - minor
     - The tester reads trim_code and blows the fuses before it takes en low; the datasheet says
       that en low resets the search.
     - ``doc/tester_procedure.rst`` (order of en, half_bw and trim_start); the logic bench's case of
       en falling during a search (CI).
   * - 38
     - A trim_start held high through a power-down restarted the search two cycles after en rose,
       since the start synchroniser reset low and saw the held level as an edge, before the bias
       cell and the replica had woken.
     - minor
     - The start synchroniser resets high, so only an edge that the tester makes after reset starts a
       search, and the tester waits for the wake-up time before it raises trim_start.
     - The logic bench's case of waking with trim_start held high (CI).
   * - 39
     - The 10 uA must charge iref's capacitance before any bias wakes, about 0.1 us per pF.
     - serious
     - The pin tables allow 5 pF; more adds its charging time to the wait.
     - Rows ``*iref_cap_wake_*``, 5 pF, both modes (CI).
