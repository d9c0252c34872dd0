Lowpass macro datasheet
=======================

The lowpass macro is the baseband channel filter of a zero-IF WLAN receiver in SKY130 at 1.8 V: a
fully differential third-order elliptic active-RC low-pass filter with a 10 MHz bandwidth and a
pair of transmission zeros near 20 MHz. Its four opamps are feedforward-compensated, and each of
their two stages has its own common-mode loop. The RC time constant is trimmed once at test by a
5-bit capacitor code, which a replica integrator, an auto-zeroed comparator and a
successive-approximation search (trim_sar) find from the tester's clock. The code is then blown
into fuses and selected with fuse_valid. The static pin half_bw switches a second capacitor bank
into every integrator, which halves the bandwidth to 5 MHz with the same code, and halves the
filter opamps' bias, so the mode draws half the current. en low powers the whole macro down.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - inp, inn
     - in
     - signal, 0.75 V common mode, from 50 Ohm per side
   * - outp, outn
     - out
     - signal, 0.75 V common mode, into up to 1 pF per side
   * - vcm
     - in
     - 0.75 V common-mode reference
   * - iref
     - in
     - 10 uA reference current into the pin, from a source with at most 5 pF on the pin (see
       `Modes`_ for the wake-up)
   * - en
     - in
     - high to run; low powers the macro down (see `Modes`_)
   * - clk
     - in
     - tester clock, 20 MHz, during trim only
   * - rst_n
     - in
     - asynchronous reset, active low; the code is then 12. en low resets the same way
   * - trim_start
     - in
     - a rising edge starts a search
   * - trim_done
     - out
     - high when a search has finished
   * - trim_code[4:0]
     - out
     - searched code, to the fuse pins
   * - fuse_code[4:0], fuse_valid
     - in
     - fused code; the filter takes it while fuse_valid is high
   * - half_bw
     - in
     - static mode pin; high selects the 5 MHz bandwidth at half the opamps' bias, low the 10 MHz
       bandwidth
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

The operating range is 1.7 to 1.9 V and -40 to 85 C.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Pins
     - Supply at tt, trim off
     - Noise at tt
     - Worst in-band IIP3, tt / ff_hot
     - Figure of merit, tt / ff_hot
   * - 10 MHz
     - en high, half_bw low
     - 3.12 mA
     - 284 uV (0.1 to 20 MHz)
     - 25.3 / 18.0 dBm
     - 0.53 / 1.98 fJ
   * - 5 MHz
     - en high, half_bw high
     - 1.56 mA
     - 229 uV (0.1 to 10 MHz)
     - 22.0 / 17.1 dBm
     - 0.66 / 1.69 fJ
   * - Power-down
     - en low
     - 0.015 uA (1.59 uA at ff_hot)
     - outputs held at vss
     - -
     - -

Supply, noise and the power-down figures are from CI on 61676e9 (extracted leaf blocks); the IIP3
and the figure of merit (the reference paper's equation (1)) from ``make iip3-sweep`` on the model,
described in `Linearity`_. The 5 MHz mode runs the four filter opamps at half their bias through a
switched ratio in the bias cell, with each opamp's tail reference resistor doubled so that the
reference keeps its 0.2 V, and a second lead capacitor on each integrator input. It saves half the
power, but its lower IIP3 and higher noise outweigh the saving in the figure of merit at tt (0.66 fJ,
against 0.39 fJ with the opamps at full bias), so the mode is chosen for power.

With en low the bias cell steers the iref pin's current to vss (the pin sits at 7.9 to 8.2 mV with
10 uA forced into it), holds every bias line at its rail, the filter's outputs are held at vss
(below 12.1 mV from 1 us after en falls, with 300 mV of differential DC at the input), and trim_sar
is held in reset, which clears the search register. The standby current excludes trim_sar, whose
clock must be stopped while en is low (tester procedure). Note that the inputs still see the
filter's resistors to the held outputs in power-down, about 84 kOhm a side (8.9 R0 from the
schematic, not simulated).

Wake-up: when en rises, the 10 uA into iref first charges the pin from about 8 mV to the bias
cell's operating voltage, and only then does any bias line carry current. With 5 pF from iref to
vss, the most that the pin table allows, the outputs are within 10 mV of their settled values,
differential and common mode, after 1132 ns at worst in the 10 MHz mode and 1669 ns in the 5 MHz
mode (ss_cold), and 2 us after en rises they are within 0.83 mV (own rows
``iref_cap_wake_differential``, ``iref_cap_wake_common_mode`` and their 5 MHz twins, every corner,
CI on 10829e0). From an ideal source with no capacitance on the pin the same takes 649 and 1170 ns, and the
outputs are within 0.041 mV after 2 us (own rows ``wake_differential``, ``wake_common_mode`` and
their 5 MHz twins, every corner, CI on 61676e9 and again on 10829e0).

Allow 2 us after en rises before you use the outputs or start a search, and at power-up 2 us from
the later of vdd reaching 1.7 V and en rising, with up to 5 pF on iref. More capacitance adds its
charging time at 10 uA to that wait: about 0.1 us for each pF above 5 pF (97 to 100 ns per pF at
ss_cold in the two modes, from the two wake-up benches' settling times). The power-up wait rests on
the wake-up rows and was not simulated with the capacitance: the pin then starts from 0 V rather
than about 8 mV, which at 5 pF takes 4 ns more.

Performance
-----------

Each figure is the worst over the corners named, with the corner where it occurs. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V,
85 C, resistors and capacitors low). "Extracted leaf blocks" means the filter and the replica with
the extractions (capacitance only) of every drawn leaf block: the five opamps, the fourteen arrays
and banks, the comparator and the bias cell. The array switch drivers, the parents and the routing
between blocks are schematics with estimated wire loads. "Model" means the Verilog-A opamp in all
four filter opamps, around the same extracted arrays and bias cell. A run named "CI" is ``signoff
run`` on each configuration in ``signoff/``, as ``.ci/run`` makes it, here on a clean clone of
61676e9 (2026-12-25).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Bandwidth after trim, -3 dB
     - 9.4 to 10.6 MHz
     - 9.83 to 10.09 MHz
     - ss_cold, ff_hot
     - extracted leaf blocks
     - CI
   * - Bandwidth after trim, 8 mismatch samples
     - 9.4 to 10.6 MHz
     - 9.88 to 9.95 MHz
     - tt
     - extracted leaf blocks
     - CI
   * - Bandwidth after trim, 8 mismatch samples (project's own row)
     - 9.4 to 10.6 MHz
     - 9.79 to 10.31 MHz
     - ss_cold, ff_hot
     - extracted leaf blocks
     - CI
   * - Attenuation at 20 MHz, relative to DC
     - at least 28 dB
     - 38.7 dB
     - ss_cold
     - extracted leaf blocks
     - CI
   * - Bandwidth error before trim (code 12)
     - reported
     - -20.4 to +34.2 %
     - ss_cold, ff_hot
     - extracted leaf blocks
     - CI
   * - Differential loop phase margin, codes 0 and 31
     - at least 45 deg
     - 49.8 deg, the replica held at reset (the filter's own loops: 59.5 deg at ff_hot)
     - ss_cold
     - extracted leaf blocks
     - CI
   * - First-stage common-mode loop margin
     - at least 45 deg
     - 69.3 deg
     - tt
     - extracted leaf blocks
     - CI
   * - Second-stage common-mode loop margin
     - at least 45 deg
     - 58.8 deg
     - ff_hot
     - extracted leaf blocks
     - CI
   * - Common-mode error 2 us after a 1 us supply ramp
     - at most 50 mV
     - 1.42 mV
     - ss_cold
     - extracted leaf blocks
     - CI
   * - IM3, tones at 4 and 5 MHz, 150 mV peak differential each
     - at most -50 dBc
     - -58.0 dBc
     - ff_hot
     - extracted leaf blocks
     - CI
   * - IM3 at tt (stretch)
     - at most -60 dBc
     - -76.7 dBc
     - tt
     - extracted leaf blocks
     - CI
   * - Output noise, 0.1 to 20 MHz
     - at most 500 uV rms
     - 284 uV
     - tt
     - extracted leaf blocks
     - CI
   * - Supply current, trim circuits off
     - at most 6 mA
     - 3.12 mA
     - tt
     - extracted leaf blocks
     - CI
   * - Output offset, sigma of 30 samples (stretch)
     - at most 5 mV
     - 3.17 mV
     - tt
     - extracted leaf blocks
     - CI
   * - Model IM3 against the transistors
     - within 3 dB
     - 2.42 dB
     - ff_hot
     - model and extracted leaf blocks
     - CI
   * - trim_sar testbench failures
     - 0
     - 0
     - Icarus
     - RTL
     - CI
   * - trim_sar outputs unknown after reset
     - 0
     - 0
     - Icarus
     - RTL
     - CI
   * - trim_sar setup slack, 5 % derate
     - at least 0 ns
     - 11.83 ns
     - slow Liberty (1.60 V, -40 C)
     - routed, sky130hd
     - CI
   * - trim_sar hold slack, 5 % derate
     - at least 0 ns
     - 0.091 ns
     - fast Liberty (1.95 V, -40 C)
     - routed, sky130hd
     - CI
   * - trim_sar routing and design-rule violations
     - 0
     - 0
     -
     - routed, sky130hd
     - CI
   * - Opamp common-mode loops, opamp alone
     - at least 45 deg
     - 69.7 deg
     - tt
     - extracted leaf blocks
     - CI
   * - Passband ripple, 0.1 MHz to 0.85·f3 (project's own row)
     - at most 0.7 dB
     - 0.64 dB
     - ff_hot
     - extracted leaf blocks
     - CI
   * - Group delay, largest minus smallest, 0.1 MHz to 0.8·f3
     - reported
     - 32.1 to 37.7 ns
     - ss_cold, ff_hot
     - extracted leaf blocks
     - CI

The 5 MHz mode is held by the project's own rows, at the code that the search found for the
10 MHz mode, with the filter opamps at half bias.

.. list-table::
   :header-rows: 1

   * - Parameter, half_bw high
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Bandwidth, -3 dB
     - 4.7 to 5.3 MHz
     - 4.93 to 5.03 MHz
     - ss_cold, ff_hot
     - extracted leaf blocks
     - CI
   * - Bandwidth, 8 mismatch samples
     - 4.7 to 5.3 MHz
     - 4.95 to 4.98 MHz
     - tt
     - extracted leaf blocks
     - CI
   * - Bandwidth over the 10 MHz mode's, same code
     - 0.49 to 0.51
     - 0.499 to 0.502
     - ff_hot, ss_cold
     - extracted leaf blocks
     - CI
   * - Attenuation at 10 MHz, relative to DC
     - at least 28 dB
     - 40.1 dB
     - ss_cold
     - extracted leaf blocks
     - CI
   * - Passband ripple, 0.1 MHz to 0.85·f3
     - at most 0.7 dB
     - 0.61 dB
     - ff_hot
     - extracted leaf blocks
     - CI
   * - Group delay, largest minus smallest, 0.1 MHz to 0.8·f3
     - reported
     - 65.9 to 75.7 ns
     - ss_cold, ff_hot
     - extracted leaf blocks
     - CI
   * - Differential loop phase margin, codes 0 and 31
     - at least 45 deg
     - 62.9 deg
     - tt
     - extracted leaf blocks
     - CI
   * - First-stage common-mode loop margin
     - at least 45 deg
     - 72.2 deg
     - tt
     - extracted leaf blocks
     - CI
   * - Second-stage common-mode loop margin
     - at least 45 deg
     - 64.2 deg
     - ff_hot
     - extracted leaf blocks
     - CI
   * - IM3, tones at 2 and 2.5 MHz, 150 mV peak differential each
     - at most -50 dBc
     - -53.7 dBc (-70.5 dBc at tt, -73.9 dBc at ss_cold)
     - ff_hot
     - extracted leaf blocks
     - CI
   * - Model IM3 against the transistors, model fitted at half bias
     - within 3 dB
     - 2.83 dB
     - ff_hot
     - model and extracted leaf blocks
     - CI
   * - Output noise, 0.1 to 10 MHz
     - at most 500 uV rms
     - 229 uV
     - tt
     - extracted leaf blocks
     - CI (tt only)
   * - Supply current, trim circuits off
     - at most 2 mA
     - 1.56 mA
     - tt
     - extracted leaf blocks
     - CI (tt only)
   * - Differential and common-mode output 2 us after half_bw changes, 300 mV differential DC input
     - within 10 mV of final
     - 0.0084 mV differential, 0.00001 mV common mode
     - ss_cold, every corner and 2 samples at tt, codes 0 and 31
     - extracted leaf blocks
     - CI
   * - Peak excursion from the settled output after half_bw changes, same input
     - reported
     - 188 mV differential as half_bw rises, 39 mV as it falls; 24 mV common mode
     - tt sample (rise), ff_hot (fall and common mode)
     - extracted leaf blocks
     - CI

Frequency response
------------------

.. image:: datasheet_response.png

After trim the gain from 0.1 MHz to 0.85·f3 stays within 0.44 dB peak to peak at tt, 0.59 dB at
ss_cold and 0.64 dB at ff_hot in the 10 MHz mode, and within 0.45 to 0.61 dB in the 5 MHz mode (CI).
The response falls through -3 dB at 9.83 to 10.09 MHz at the three corners, and at 4.93 to 5.03 MHz with
half_bw high. The zeros near twice the bandwidth hold the attenuation above 38.7 dB at 20 MHz in the
10 MHz mode and above 40.1 dB at 10 MHz in the 5 MHz mode. Beyond them the response rises again to
about -30 dB relative to DC.

A MIM capacitor across each integrator's input resistors cancels the opamps' excess phase, which
alone left 1.25 dB of ripple with a peak near 8 MHz. Its zero does not depend on the array, so it
serves both modes. It cancels best at tt: the passives' corners move the zero, while the opamp's
crossover follows the transistors, so the lead is a little too large at ss_cold (droop near the
band edge) and a little too small at ff_hot.

.. image:: datasheet_group_delay.png

The group delay varies by 32.1 to 37.7 ns over 0.1 MHz to 0.8·f3 in the 10 MHz mode and by 65.9 to
75.7 ns in the 5 MHz mode (largest minus smallest, CI). The reference design's measured largest
deviation from its in-band average is 45 ns at 17 MHz and 62 ns at 8.5 MHz ("A High-IIP3
Third-Order Elliptic Filter With Current-Efficient Feedforward-Compensated Opamps", Section VI).

Trim
----

Before trim, at the power-up code 12, the bandwidth is 20.4 % low at ss_cold, 1.6 % high at tt and
34.2 % high at ff_hot (CI). The search then settles at these codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Error before trim (code 12)
     - Code
     - Bandwidth after trim
     - Codes of 8 mismatch samples
     - Bandwidth of the samples
   * - tt
     - +1.6 %
     - 13
     - 9.92 MHz
     - 13 (8)
     - 9.88 to 9.95 MHz
   * - ss_cold
     - -20.4 %
     - 4
     - 9.83 MHz
     - 4 (8)
     - 9.79 to 9.87 MHz
   * - ff_hot
     - +34.2 %
     - 25
     - 10.09 MHz
     - 25 (3), 24 (5)
     - 10.06 to 10.31 MHz

All from CI, on the extracted leaf blocks. The counts of samples at each code are in parentheses. A
sample whose search ends one code below the nominal part's reads about 2 % higher, because a step of
the array is one unit in 28.5 plus the code. In the 5 MHz mode the same tt samples read 4.95 to
4.98 MHz. At ff_hot five of the eight samples now end one code below the nominal part, against one
on the circuits before the redrawn opamp and bias cell (CI on c5dd44d).

.. image:: datasheet_mismatch.png

Over 30 mismatch samples on the circuits of 68908a3 (``make datasheet`` at tt, ``make mismatch``
at ss_cold and ff_hot) the trimmed bandwidth's mean and three sigma lie within -1.56 and -0.06 % at
tt (every sample at code 13, mean 9.919 MHz, sigma 0.25 %), -3.56 and -0.05 % at ss_cold (29
samples at code 4 and one at 5) and -1.43 and +4.54 % at ff_hot (19 samples at code 25 and 11 at 24,
mean 10.156 MHz, sigma 0.99 %). The replica stores its opamp's offset at reset, but at ff_hot the
nominal part's trip lies near a code boundary, and a third of the samples end one code down. The
project's goal of 4 % is met at tt and ss_cold and missed at ff_hot, where it read +3.99 % before the
bias cell and the opamp were redrawn ("Matching and the trim's error budget", section "After
power-down and the half bias"); it stands in ``signoff/pending``.

A part trimmed at 27 C drifts by +2.2 % at -40 C and -3.2 % at 85 C at tt (``make drift`` on the
circuits of e4e2eba, code 13, on the model). The tester procedure gives the table and the
alternative of a search at power-up.

The array covers 70 % to 146 % of the nominal RC product. Over the crossing corners the searched
codes reach both ends of the array (``make crossings`` on the circuits of 6eaf4bd): code 0 at ff,
1.9 V, 85 C with resistors and capacitors high, where the filter reads 10.17 MHz, and code 30 at ss,
1.7 V, -40 C with resistors and capacitors low, where a part can also end at code 31. The tester
procedure checks a part that ends at code 0 or 31 with a tone before its fuses are blown.

Without the code's steps, the search trips where the filter reads 9.75 to 10.15 MHz over the three
corners (4.03 %), and every crossing trips inside that range (``make trip`` on e864e67, ff_hot from
the trip bench as mended, extracted leaf blocks). The spread follows the transistor corner: slow
transistors trim low and fast ones high. The drawn comparator lags the replica's crossing by 0.21
to 0.72 % of the window.

Linearity
---------

.. image:: datasheet_im3.png

With two tones at 4 and 5 MHz of 150 mV peak differential each, IM3 is -76.7 dBc at tt and
-58.0 dBc at ff_hot after trim (CI). At ff_hot the feedforward pair's source sits only 0.32 V
above the output common mode, so the device on the rising side nears triode at the signal peaks,
which makes that corner the worst. In the 5 MHz mode, with tones at 2 and 2.5 MHz of the same
amplitude and the filter opamps at half bias, IM3 is -70.5 dBc at tt, -73.9 dBc at ss_cold and
-53.7 dBc at ff_hot (CI). Each opamp then drives the same signal current as in the 10 MHz mode from
half the tail current, which costs 7 to 10 dB against full bias (-80.6 dBc at tt and -61.1 dBc
at ff_hot, CI on c5dd44d).

``make iip3-sweep`` moves two tones 1 MHz apart across each mode's passband on the fitted model, as
the reference design was measured ("A High-IIP3 Third-Order Elliptic Filter With Current-Efficient
Feedforward-Compensated Opamps", Section VI), and takes the worst in-band IIP3. It is worst at the
band edge in both modes. Each mode runs on the model card fitted at its own bias. With the noise
and the supply power of the same corner and mode from the transistor benches, the paper's figure of
merit, its equation (1), is:

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - Worst IIP3 (tones)
     - Noise
     - Power
     - f3
     - FOM
   * - tt, 10 MHz
     - 25.3 dBm (8.5 and 9.5 MHz)
     - 284 uV (0.1 to 20 MHz)
     - 5.61 mW
     - 9.92 MHz
     - 0.53 fJ
   * - tt, 5 MHz
     - 22.0 dBm (3.5 and 4.5 MHz)
     - 229 uV (0.1 to 10 MHz)
     - 2.81 mW
     - 4.97 MHz
     - 0.66 fJ
   * - ff_hot, 10 MHz
     - 18.0 dBm (8.5 and 9.5 MHz)
     - 310 uV
     - 6.16 mW
     - 10.09 MHz
     - 1.98 fJ
   * - ff_hot, 5 MHz
     - 17.1 dBm (3.5 and 4.5 MHz)
     - 247 uV
     - 3.10 mW
     - 5.03 MHz
     - 1.69 fJ

IIP3 is in dBm of the rms tone across 50 Ohm, as in the paper's comparison table, which gives
0.25 fJ at 17 MHz and 0.3 fJ at 8.5 MHz for the reference design. The IIP3 comes from the model, and
the noise, power and bandwidth from the extracted-opamp benches, all from ``make iip3-sweep`` on
the circuits of 68908a3 (those of the CI run). The amplitude record below was made with the
model's earlier fit on older circuits and was not run again (opamp model document, section "Fit").
Our noise in the 5 MHz mode is
integrated to 10 MHz, where the paper integrates to 20 MHz in both modes, which favours our 5 MHz
figure a little. The power is the filter's own with the trim circuits off. The opamp model document
gives the sweep.

On the model, IM3 with the 4 and 5 MHz tones reaches -50 dBc at ff_hot between 200 and 250 mV per
tone (``make im3-amplitude`` on fafe36a, codes 11 and 23; the table is in the opamp model
document).

Noise
-----

.. image:: datasheet_noise.png

The differential output noise integrated from 0.1 to 20 MHz is 284 uV rms at tt after trim (CI,
``.noise``). In the 5 MHz mode it is 229 uV rms from 0.1 to 10 MHz: the band halves, and the
opamps at half bias add some of their own noise (194 uV with them at full bias, CI on c5dd44d). On
the plot's run (``make datasheet`` on the circuits of 68908a3, 284 uV)
the density is about 58 nV/sqrt(Hz) up to 3 MHz and peaks at about 94 nV/sqrt(Hz) near 9 MHz, at the
complex pole pair, before the response rolls off.

Layout and area
---------------

The opamp, both trim arrays, the trim comparator and the bias cell are drawn, each passes DRC, LVS
and its own rows in a sign-off configuration of its own, and the filter's benches simulate their
extracted netlists. The switch drivers, the parents and the top level are schematics, so the
macro's area is an estimate built on the drawn cells. The table is printed by ``make area``
(``tools/area.py`` on the schematics and the GDS files in ``build/layout/``).

.. list-table::
   :header-rows: 1

   * - Block
     - Cell (um)
     - Area (um2)
     - In the filter core
     - In the macro
   * - Opamp
     - 115.3 by 286.7
     - 33,057
     - 4
     - 5
   * - Capacitor array (``cap_array``)
     - 105.4 by 93.8
     - 9,883
     - 6
     - 8
   * - Mode bank (``cap_bank``)
     - 105.4 by 93.8
     - 9,883
     - 6
     - 6
   * - Trim comparator
     - 119.2 by 271.0
     - 32,314
     - 0
     - 1
   * - Bias cell
     - 262.6 by 101.0
     - 26,532
     - 0
     - 1
   * - Array switch drivers (schematic, counted with the transistors below)
     - not drawn
     - not drawn
     - 11
     - 16

Around the drawn cells, ``tools/area.py`` estimates each undrawn device: a resistor segment takes
the footprint of one column of the opamp's drawn resistor row (about 30 um2), a MIM capacitor its
plate with 1 um all round, a transistor twice its fingers' area with contacts. Wiring is taken as
40 % on top of the sum, a figure of hand-drawn analog layout and not a measurement.

.. list-table::
   :header-rows: 1

   * - Part
     - Filter core (um2)
     - Macro (um2)
   * - Drawn cells
     - 250,799
     - 362,461
   * - Resistors (estimate)
     - 6,220 (210 segments)
     - 8,056 (272 segments)
   * - Capacitors and transistors outside the drawn cells (estimate)
     - 5,689
     - 17,271
   * - Wiring (estimate, 40 %)
     - 105,083
     - 155,115
   * - Total
     - 367,790 (about 0.37 mm2)
     - 542,904 (about 0.54 mm2)

The figures are from ``make area`` on the circuits of 47e7573, with the redrawn opamp and bias cell
and the filter's second lead capacitors, output hold switches and mode switches. The replica's
offset-storage capacitors, four MIM plates of 50 by 50 um, account for most of the macro's
capacitors outside the drawn cells.

.. image:: opamp_layout.png

The opamp's picture; the layout document shows every drawn cell and describes its matching.

Plots
-----

Every plot on this page except the layout is made by ``make datasheet`` (``tools/datasheet.py``)
from runs of ``signoff sim``, whose commands are printed under each plot and written into each
PNG's text. The plots were last made on the circuits of 2693ffe, with every leaf block but the
resistors and the switch drivers drawn and extracted; the mismatch plot reads the 30 samples at tt
of the same ``make datasheet`` run. Its curves and figures are those of the run on 68908a3. The tables on this page are from the CI
run that they name. The layout pictures are made by ``make layout-png``. The PNGs are committed with their
generators.
