Opamp model
===========

``model/opamp.va`` is a behavioural model of the feedforward opamp in Verilog-A, with the same
thirteen pins as ``circuits/opamp.spice``. ``make`` compiles it with OpenVAF into
``build/model/opamp.osdi``. Its parameters are fitted at each corner by the model bench
(``benches/model.py``) from the opamp that signoff hands the bench, which is the drawn opamp's
extraction. The bench fits two cards, one at the 10 MHz mode's bias (10 uA into ibias, full_bias
high) and one at the 5 MHz mode's (5 uA, full_bias low, so the tail reference is 40 kOhm). The model
does not read full_bias: each mode's netlist carries the card of its own bias level. The filter with four model opamps runs about four times faster than with transistor
opamps, so records that are too long for CI use it.

Equations
---------

Each stage is a tanh transconductor into a node with a conductance and a capacitance. With
``vin = V(inp) - V(inn)`` and ``vmid = V(mid_p) - V(mid_n)`` (two inner nodes):

.. list-table::
   :header-rows: 1

   * - Part
     - Current
   * - First stage, into mid_p and out of mid_n
     - ``i1 tanh(vin / v1) / 2``, with ``g1`` and ``c1`` from each mid node
   * - Second stage, into outp and out of outn
     - ``i2 tanh(vmid / v2) / 2``
   * - Feedforward pair, into outp and out of outn
     - ``iff (sp - sn) / (sp + sn) / 2``, with ``sp = (1 + tanh(vin / vff)) tanh((vsff - V(outp)) / vsat)``
       and ``sn`` likewise with the signs of ``vin`` and the other output
   * - Outputs
     - ``g2`` to vcm and ``c2`` from each output, ``cin`` across the inputs
   * - First-stage common-mode loop
     - ``gc1 (V(cm1_gate) - vg1)`` out of each mid node, error current ``ge1 (mid common mode - v1cm)``
       into cm1_out, ``go1`` and ``ce1`` there, and ``cc1`` from each mid node to cm1_out
   * - Second-stage common-mode loop
     - ``gc2 (V(cm2_gate) - vg2)`` out of each output, error current ``ge2 (output common mode - V(vcm))``
       into cm2_out, ``go2`` and ``ce2`` there, and ``cc2`` from each output to cm2_out
   * - Bias input
     - ``ib V(vdd, ibias) / vb`` into the pin

The feedforward pair's two tanh factors are its drain factors. The pair's tail is a current source,
so when one output rises towards the pair's source the device on that side leaves saturation, its
share of the tail falls, and the other side takes the difference. At ff_hot the source sits only
0.32 V above the output common mode, and this is the opamp's main odd-order nonlinearity there: a
model without it read IM3 17.7 dB below the transistors (``doc/failures.rst``).

Fit
---

The bench copies the opamp's subcircuit as it was handed and brings out three inner nets as extra
pins: the input pair's two drains (the mid nodes) and the feedforward pair's source. It finds them
by their devices, so the same code serves the schematic and the extraction. It then takes the
operating point with the opamp in unity-gain inverting feedback at the filter's common modes, holds
every pin and both mid nodes at that point with sources, and sweeps one source at a time.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Read
     - Parameters
   * - vin, -0.4 to 0.4 V
     - current into the mid nodes and into the outputs
     - ``i1``, ``v1``; ``iff``, ``vff``
   * - vmid, -0.3 to 0.3 V
     - current into the outputs and into the mid nodes
     - ``i2``, ``v2``; ``g1``
   * - output difference, -0.4 to 0.4 V
     - current into the outputs
     - ``vsat``, ``g2``
   * - cm1_gate, mid common mode, cm1_out (20 mV each way)
     - common-mode current, cm1_out current
     - ``gc1``, ``ge1``, ``go1``
   * - cm2_gate, output common mode, cm2_out (20 mV each way)
     - common-mode current, cm2_out current
     - ``gc2``, ``ge2``, ``go2``
   * - AC at 10 MHz on each held source
     - susceptances
     - every capacitance

The tanh fits (``measure/fit.py``, ``small_signal_tanh``) use only the part of a sweep that is odd
about zero, so offsets and even-order terms drop out. Within 40 mV of zero the odd part is fitted
by least squares with ``a1 v + a3 v^3 + a5 v^5``, and the tanh takes the knee and peak that give it
the same first- and third-order terms: ``knee = sqrt(-a1 / (3 a3))`` and ``peak = a1 knee``. The
filter's tones leave each opamp's inputs and mid nodes within a few tens of millivolts, where these
two terms set the distortion. The drain factor keeps the sweep's slope within 20 mV of zero exactly
and fits only the bend. The bench writes the parameters and the fits' rms errors over the whole
sweep to ``model_parameters.json`` in its run folder.

The fit gives up the large-signal shape for this. A tanh fitted to the whole sweep (the earlier
fit) stays within 0.8 % of every sweep but has a third-order term 11 to 46 % too large at zero and
a slope 2 to 4 % too large. The present fit's peak currents are 4 to 16 % above the earlier fit's,
and its tanh stays within 2.5 to 6.6 % of the whole sweeps (``signoff sim signoff/lowpass.toml
model --corner CORNER`` on this change). Records made with the model at large amplitudes (the
upper rows of "IM3 against amplitude", the IIP3 sweep and the drift record below) were made with
the earlier fit and were not run again with this one.

Agreement
---------

The bench then searches the code on transistors and runs the im3 bench's two tones (4 and 5 MHz,
150 mV peak differential each) at that code twice: once with the transistor opamps and once with
the model in all four opamps. It does the same in the 5 MHz mode, with half_bw high, the tones at
2 and 2.5 MHz and the half-bias card in the model. The row ``model_agreement`` holds the 10 MHz
mode's difference to 3 dB at every corner, and the project's row ``half_model_agreement`` the
5 MHz mode's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 10 MHz mode: transistors / model (dBc)
     - Difference (dB)
     - 5 MHz mode at half bias: transistors / model (dBc)
     - Difference (dB)
   * - tt
     - 13
     - -76.7 / -76.9
     - 0.19
     - -70.5 / -69.1
     - 1.43
   * - ss_cold
     - 4
     - -83.7 / -82.2
     - 1.50
     - -73.9 / -71.4
     - 2.49
   * - ff_hot
     - 25
     - -58.0 / -60.4
     - 2.42
     - -53.7 / -56.5
     - 2.83

The figures are from CI on a clean clone of 61676e9. The 5 MHz mode's difference is the larger one,
and at ff_hot it comes within 0.17 dB of its limit: at half bias the signal current is twice the
fraction of the tail current, where the tanh fit's third-order term matters most. The half-bias
card at tt has a first-stage current scale (i1) of 63 uA against 125 uA at full bias, and a dc gain of
47.0 dB against 48.5 dB. Earlier CI runs with the 10 MHz mode alone read 0.23, 1.62 and 2.49 dB
(c1e5468, every leaf block drawn) and, with the earlier fit, 0.55, 3.03 and 2.33 dB (8429b54),
where the row failed at ss_cold ("Design failures", section "Model IM3 off by 3 dB at ss_cold with
the drawn arrays"). With the earlier fit the model bench also ran at tt with the temperature at -40
and 85 C for the drift record below (``make drift`` on fafe36a): 2.69 and 1.49 dB.

The model's small-signal response is close but not exact. With the earlier fit, at tt the filter
with model opamps read 10.03 MHz at code 11, 1.2 % above the transistor filter's 9.91 MHz (``make
drift`` and CI), so records that use the model give bandwidths as changes from the model's own
figure at the trim temperature.

Each card is fitted with the opamp's nominal current at its bias pin (10 uA, or 5 uA at half bias). A filter whose bias block
delivers another current leaves the model behind, and the planted fault ``sum_bias_on_int3``
(SUM's bias pin wired to INT3's bias line, so that the two share one 10 uA output) makes the row fail
by that route: 6.4 dB at ff_hot, with the transistor filter at -54.1 dBc and the model at -60.5 dBc
(``signoff sim signoff/lowpass.toml model --corner ff_hot`` on a copy with the patch applied, extracted
opamp and the other blocks as schematics). In CI on c1e5468, with every leaf block drawn and the present fit, the fault read
6.7 to 10.1 dB over the three corners.

IM3 against amplitude
---------------------

``make im3-amplitude`` runs the model bench at tt and ff_hot (for the fit and the searched code)
and then the two tones at seven amplitudes with model opamps (``tools/im3_amplitude.py``). The
in-band IIP3 is extrapolated from the amplitudes up to 100 mV, where IM3 rises at 2 dB per dB.

.. list-table::
   :header-rows: 1

   * - Each tone (mV peak differential)
     - IM3 at tt (dBc)
     - IM3 at ff_hot (dBc)
   * - 50
     - -96.9
     - -82.8
   * - 75
     - -89.5
     - -75.0
   * - 100
     - -84.3
     - -69.3
   * - 150
     - -76.7
     - -60.5
   * - 200
     - -70.8
     - -53.1
   * - 250
     - -65.8
     - -46.0
   * - 300
     - -61.1
     - -38.7

The in-band IIP3 is 13.0 V peak differential per tone (22.3 dBV) at tt, with IM3 rising at
2.10 dB per dB, and 5.64 V (15.0 dBV) at ff_hot, at 2.23 dB per dB. At ff_hot IM3 passes the
specification's -50 dBc between 200 and 250 mV per tone, because the feedforward pair's drain
factor bends harder there. The codes are 11 at tt and 23 at ff_hot. The record is from
``make im3-amplitude`` on fafe36a (circuits of 3888695).

In-band IIP3 and figure of merit
--------------------------------

``make iip3-sweep`` finds the worst in-band IIP3 of each mode at tt and ff_hot as the reference
paper measures it ("A High-IIP3 Third-Order Elliptic Filter With Current-Efficient
Feedforward-Compensated Opamps", Section VI), with two tones 1 MHz apart moved across the passband,
and gives the paper's figure of merit from it. At each corner it first runs the model bench (for the
fit and the searched code) and the trim, noise, noise_half and supply benches on transistors, each
into its own folder under ``build/records/iip3``. ``tools/iip3_sweep.py`` then runs the tones with
model opamps, the 10 MHz mode on the card fitted at full bias and the 5 MHz mode on the card fitted
at half bias, and writes the record to ``build/records/iip3/sweep/record.md``.

Each tone is 100 mV peak differential. The tones lie on a 0.5 MHz grid, so a 2 us record after the
2 us settle holds whole periods of both. The lower tone starts at 1.5 MHz, because below that its
lower product falls on DC or on a tone, and the upper tone ends at the mode's nominal bandwidth
(10 or 5 MHz). Each pair gives ``IIP3 = A 10^(-IM3 / 40)``, with ``A`` the tone amplitude and IM3
the larger of the two products in dBc. The worst pair is run again at 50 mV, and the tool fails when
the two intercepts differ by more than 1 dB, because the sweep's amplitude would then lie past the
region where IM3 rises at 2 dB per dB. IIP3 is given in dBm of the rms tone across 50 Ohm, as in the
paper's Table III, so a tone of 1 V peak is 10 dBm.

The figure of merit is the paper's equation (1), ``FOM = P_d / (n f_B 10^(2/3 (IIP3 - N) / 10))``,
with ``n = 3`` and every figure taken at the same corner and mode:

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - IIP3
     - Worst pair of the sweep, model opamps
   * - N
     - Integrated differential output noise in dBm across 50 Ohm, from the noise bench (0.1 to
       20 MHz) in the 10 MHz mode and the noise_half bench (0.1 to 10 MHz) in the 5 MHz mode
   * - P_d
     - Supply bench current with the trim circuits powered down, times the corner's supply
       (``idd_ma`` in the 10 MHz mode, ``half_idd_ma`` with half_bw high and the opamps at half
       bias)
   * - f_B
     - Trim bench's -3 dB bandwidth of the mode (``bw_mhz``, ``half_bw_mhz``)

The paper's power also leaves out its tuning circuit. The tool fails when a bench printed no figure
or an unparsed one, and when a bench searched a different code from the model bench. The paper's
17 MHz column (1.8 mW, 28.2 dBm and 790 uV) gives 0.25 fJ, which ``tests/test_merit.py`` checks.
Its 8.5 MHz column gives 0.275 fJ by the same equation, which the paper rounds to 0.3 fJ.

The record below was made on 2026-12-25 with ``make iip3-sweep`` on the circuits of 68908a3, with
the 5 MHz mode at half bias on the card fitted there. The codes were 13 at tt and 25 at ff_hot.
IIP3 in dBm for each pair:

.. list-table::
   :header-rows: 1

   * - Tones (MHz)
     - tt, 10 MHz mode
     - ff_hot, 10 MHz mode
     - tt, 5 MHz mode
     - ff_hot, 5 MHz mode
   * - 1.5 and 2.5
     - 33.6
     - 25.7
     - 27.3
     - 22.2
   * - 2 and 3
     - 33.5
     - 25.5
     - 25.9
     - 20.8
   * - 2.5 and 3.5
     - 33.3
     - 25.5
     - 24.1
     - 19.2
   * - 3 and 4
     - 33.1
     - 25.3
     - 22.7
     - 17.8
   * - 3.5 and 4.5
     - 32.8
     - 25.1
     - 22.0
     - 17.1
   * - 4 and 5
     - 32.3
     - 24.7
     - 22.1
     - 17.3
   * - 4.5 and 5.5
     - 31.7
     - 24.2
     - (outside the band)
     - (outside the band)
   * - 5 and 6
     - 30.8
     - 23.4
     - (outside the band)
     - (outside the band)
   * - 5.5 and 6.5
     - 29.8
     - 22.5
     - (outside the band)
     - (outside the band)
   * - 6 and 7
     - 28.7
     - 21.4
     - (outside the band)
     - (outside the band)
   * - 6.5 and 7.5
     - 27.6
     - 20.3
     - (outside the band)
     - (outside the band)
   * - 7 and 8
     - 26.6
     - 19.3
     - (outside the band)
     - (outside the band)
   * - 7.5 and 8.5
     - 25.9
     - 18.5
     - (outside the band)
     - (outside the band)
   * - 8 and 9
     - 25.4
     - 18.1
     - (outside the band)
     - (outside the band)
   * - 8.5 and 9.5
     - 25.3
     - 18.0
     - (outside the band)
     - (outside the band)
   * - 9 and 10
     - 25.5
     - 18.4
     - (outside the band)
     - (outside the band)

The worst pair of each corner and mode, with its intercept at 50 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Worst tones (MHz)
     - IM3 at 100 mV (dBc)
     - IIP3 (dBm)
     - IIP3 at 50 mV (dBm)
   * - tt
     - 10 MHz mode
     - 8.5 and 9.5
     - -70.6
     - 25.3
     - 25.5
   * - tt
     - 5 MHz mode
     - 3.5 and 4.5
     - -64.1
     - 22.0
     - 22.2
   * - ff_hot
     - 10 MHz mode
     - 8.5 and 9.5
     - -56.0
     - 18.0
     - 18.9
   * - ff_hot
     - 5 MHz mode
     - 3.5 and 4.5
     - -54.3
     - 17.1
     - 18.0

The figure of merit at each corner and mode, beside the paper's for the matching mode:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - N (uV)
     - N (dBm)
     - P_d (mW)
     - f_B (MHz)
     - 2/3 (IIP3 - N) (dB)
     - FOM (fJ)
     - Paper's FOM (fJ)
   * - tt
     - 10 MHz mode
     - 284
     - -57.9
     - 5.61
     - 9.92
     - 55.5
     - 0.53
     - 0.25
   * - tt
     - 5 MHz mode
     - 229
     - -59.8
     - 2.81
     - 4.97
     - 54.6
     - 0.66
     - 0.3
   * - ff_hot
     - 10 MHz mode
     - 310
     - -57.2
     - 6.16
     - 10.09
     - 50.1
     - 1.98
     - 0.25
   * - ff_hot
     - 5 MHz mode
     - 247
     - -59.1
     - 3.10
     - 5.03
     - 50.8
     - 1.69
     - 0.3

In both modes the worst pair sits at the upper band edge, where the internal nodes peak, as the
paper found. At ff_hot the intercept is 5 to 8 dB below tt across the band, because the feedforward
pair's drain factor bends harder there, and IM3 rises a little faster than 2 dB per dB below 100 mV,
so the 100 mV figure is the lower of the two. Halving the opamps' bias in the 5 MHz mode halves its
power and costs 6.6 dB of IIP3 at tt (4.0 dB at ff_hot) and 1.4 dB of noise against the record
before, made on 2026-12-24 with the 5 MHz mode at full bias (28.6 dBm and 196 uV at tt), so its
figure of merit rises from 0.39 to 0.66 fJ at tt and from 1.47 to 1.69 fJ at ff_hot. The mode
saves power and does not improve the figure of merit. At tt the 10 MHz mode's figure is 2.1 times
the paper's: the macro draws 3.1 times the paper's 1.8 mW for 0.58 times its bandwidth, and its
higher ``2/3 (IIP3 - N)`` makes up only part of that. Note that IIP3 comes from the model while N,
P_d and f_B come from transistors, and that the paper integrates the noise to 20 MHz in both modes.

Drift after a single trim
-------------------------

``make drift`` runs the model bench at tt at 27, -40 and 85 C, then takes the bandwidth by AC
with the model fitted at each temperature, at the code that the transistor search found at 27 C
(``tools/drift.py``). The results are in the tester procedure
(section "Drift after a single trim") and the datasheet: +2.2 % at -40 C and -3.2 % at 85 C on the
circuits of e4e2eba (code 13), where the model bench's IM3 error read 0.15 dB at 27 C, 1.67 dB at -40 C
and 1.66 dB at 85 C; on fafe36a, with the earlier fit and code 11, +2.3 % and -3.3 %.

What the model leaves out
-------------------------

The model has no noise, no supply dependence, no offset and no Miller capacitance between a
stage's input and output (each node's capacitance is taken with its neighbours held). Its bias
pin is a resistor that draws 10 uA at the operating point, and its tail currents do not follow the
bias current.
