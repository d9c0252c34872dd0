Lowpass macro datasheet
=======================

The lowpass macro is the baseband channel filter of a zero-IF WLAN receiver in SKY130 at 1.8 V: a
fully differential third-order elliptic active-RC low-pass filter with a 10 MHz bandwidth and a
pair of transmission zeros near 20 MHz. Its four opamps are feedforward-compensated, and each of
their two stages has its own common-mode loop. The RC time constant is trimmed once at test by a
5-bit capacitor code, which a replica integrator, an auto-zeroed comparator and a
successive-approximation search (trim_sar) find from the tester's clock. The code is then blown
into fuses and selected with fuse_valid.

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
     - 10 uA reference current into the pin
   * - en
     - in
     - filter enable
   * - clk
     - in
     - tester clock, 20 MHz, during trim only
   * - rst_n
     - in
     - asynchronous reset, active low; the code is then 12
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
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

The operating range is 1.7 to 1.9 V and -40 to 85 C. The filter draws 3.1 mA at 1.8 V (tt) with
the trim circuits off.

Performance
-----------

Each figure is the worst over the corners named, with the corner where it occurs. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V,
85 C, resistors and capacitors low). "Extracted opamp" means the filter with the drawn opamp's
extraction (capacitance only) in all five opamps and the other blocks as schematics with
estimated wire loads. "Model" means the Verilog-A opamp in all four filter opamps. A run named
"CI" is ``signoff run`` on each configuration in ``signoff/``, as ``.ci/run`` makes it.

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
     - 9.96 to 10.15 MHz
     - ff_hot, ss_cold
     - extracted opamp
     - CI
   * - Bandwidth after trim, 8 mismatch samples
     - 9.4 to 10.6 MHz
     - 9.85 to 10.10 MHz
     - tt
     - extracted opamp
     - CI
   * - Bandwidth after trim, 8 mismatch samples (project's own row)
     - 9.4 to 10.6 MHz
     - 9.87 to 10.20 MHz
     - ss_cold, ff_hot
     - extracted opamp
     - CI
   * - Attenuation at 20 MHz, relative to DC
     - at least 28 dB
     - 37.9 dB
     - ff_hot
     - extracted opamp
     - CI
   * - Bandwidth error before trim (code 12)
     - reported
     - -21.7 to +33.5 %
     - ss_cold, ff_hot
     - extracted opamp
     - CI
   * - Differential loop phase margin, codes 0 and 31
     - at least 45 deg
     - 59.0 deg
     - ff_hot
     - extracted opamp
     - CI
   * - First-stage common-mode loop margin
     - at least 45 deg
     - 68.7 deg
     - tt
     - extracted opamp
     - CI
   * - Second-stage common-mode loop margin
     - at least 45 deg
     - 56.2 deg
     - ff_hot
     - extracted opamp
     - CI
   * - Common-mode error 2 us after a 1 us supply ramp
     - at most 50 mV
     - 1.46 mV
     - tt
     - extracted opamp
     - CI
   * - IM3, tones at 4 and 5 MHz, 150 mV peak differential each
     - at most -50 dBc
     - -57.7 dBc
     - ff_hot
     - extracted opamp
     - CI
   * - IM3 at tt (stretch)
     - at most -60 dBc
     - -76.7 dBc
     - tt
     - extracted opamp
     - CI
   * - Output noise, 0.1 to 20 MHz
     - at most 500 uV rms
     - 299 uV
     - tt
     - extracted opamp
     - CI
   * - Supply current, trim circuits off
     - at most 6 mA
     - 3.12 mA
     - tt
     - extracted opamp
     - CI
   * - Output offset, sigma of 30 samples (stretch)
     - at most 5 mV
     - 3.83 mV
     - tt
     - extracted opamp
     - CI
   * - Model IM3 against the transistors
     - within 3 dB
     - 2.36 dB
     - ff_hot
     - model and extracted opamp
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
     - 11.85 ns
     - slow Liberty (1.60 V, -40 C)
     - routed, sky130hd
     - CI
   * - trim_sar hold slack, 5 % derate
     - at least 0 ns
     - 0.088 ns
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
     - extracted opamp
     - CI

Frequency response
------------------

.. image:: datasheet_response.png

The passband is flat to within 1 dB up to 8 MHz and the response falls through -3 dB between 9.96
and 10.15 MHz at the three corners after trim. The zeros near 20 MHz hold the attenuation at 20 MHz
above 37.9 dB. Beyond them the response rises again to about -30 dB relative to DC.

Trim
----

Before trim, at the power-up code 12, the bandwidth is 21.7 % low at ss_cold and 33.5 % high at
ff_hot (CI). The search then settles at these codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Error before trim (code 12)
     - Code
     - Bandwidth after trim
     - Codes of 8 mismatch samples
     - Bandwidth of the samples
   * - tt
     - +0.6 %
     - 12
     - 10.06 MHz
     - 12 (7), 13 (1)
     - 9.85 to 10.10 MHz
   * - ss_cold
     - -21.7 %
     - 3
     - 10.15 MHz
     - 3 (7), 4 (1)
     - 9.87 to 10.19 MHz
   * - ff_hot
     - +33.5 %
     - 25
     - 9.96 MHz
     - 25 (4), 24 (4)
     - 9.96 to 10.20 MHz

All from CI, on the extracted opamp. The counts of samples at each code are in parentheses. A
sample whose search ends one code above the nominal part's reads 1.6 to 2.1 % lower, and one code
below it 3.3 to 3.9 % higher, because a step of the array is one unit in 28.5 plus the code.

.. image:: datasheet_mismatch.png

Over 30 mismatch samples at tt (``make mismatch``) the trimmed bandwidth has a mean of 10.04 MHz
and a sigma of 76 kHz, so the mean plus or minus three sigma is 9.81 to 10.27 MHz. The three
samples near 9.8 MHz are the ones whose search ended at code 13. Most of the spread comes from the
replica opamp's offset, which shifts the replica's trip.

A part trimmed at 27 C drifts by +2.5 % at -40 C and -3.2 % at 85 C at tt (``make drift``, on the
model). The tester procedure gives the table and the alternative of a search at power-up.

The array covers 70 % to 146 % of the nominal RC product. Over the crossing corners the searched
codes run from 0 (ff, 1.9 V, 85 C, resistors and capacitors high, 10.21 MHz) to 30 (ss, 1.7 V,
-40 C, resistors and capacitors low, 9.83 MHz; ``make crossings``), so a part at either end of the
process and temperature range can end at the end of the array and still be within its bandwidth limit. The tester procedure
checks such a part with a tone before its fuses are blown.

Without the code's steps, the search trips where the filter reads 10.03 to 10.04 MHz over the three
corners and 9.89 to 10.29 MHz over the crossings (``make trip``, extracted opamp). The comparator
decides within 0.11 % of the window of the replica's crossing at every one of them.

Linearity
---------

.. image:: datasheet_im3.png

With two tones at 4 and 5 MHz of 150 mV peak differential each, IM3 is -76.7 dBc at tt and
-57.7 dBc at ff_hot after trim (CI). At ff_hot the feedforward pair's source sits only 0.32 V
above the output common mode, so the device on the rising side nears triode at the signal peaks,
which makes that corner the worst. On the model, the in-band
IIP3 is 12.6 V peak differential per tone at tt and 5.4 V at ff_hot, and IM3 at ff_hot reaches
-50 dBc between 200 and 250 mV per tone (``make im3-amplitude``; the table is in the opamp model
document).

Noise
-----

.. image:: datasheet_noise.png

The differential output noise integrated from 0.1 to 20 MHz is 299 uV rms at tt after trim (CI,
``.noise``). The density is about 59 nV/sqrt(Hz) up to 3 MHz and peaks at about 108 nV/sqrt(Hz)
near 9 MHz, at the complex pole pair, before the response rolls off.

Opamp layout
------------

.. image:: opamp_layout.png

The opamp is 99.6 um by 280.2 um. It passes DRC and LVS in ``signoff/opamp.toml``, which also
holds its common-mode loops to 45 degrees on the extraction alone (69.7 degrees worst, tt). The
layout document describes its matching.

Plots
-----

Every plot on this page except the layout is made by ``make datasheet`` (``tools/datasheet.py``)
from runs of ``signoff sim``, whose commands are printed under each plot and written into each
PNG's text. The layout picture is made by ``make layout-png``. The PNGs are committed with their
generators.
