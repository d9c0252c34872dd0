Tester procedure
================

The filter's RC time constant is set once at wafer or final test. The macro runs the search itself
from your clock: a replica integrator integrates the macro's own reference for exactly two clock
cycles, a comparator decides whether it passed the reference, and trim_sar keeps or drops each bit
of a 5-bit code, most significant first. You read the code, blow it into the fuses, and check the
part with the fuses selected. The whole search takes about 3 us.

Set-up
------

Apply these before you release reset, and keep them for the whole procedure.

.. list-table::
   :header-rows: 1

   * - Pin
     - Setting
   * - vdd, vss
     - 1.7 to 1.9 V; trim at the temperature of the test (see `Drift after a single trim`_)
   * - vcm
     - 0.75 V
   * - iref
     - 10 uA into the pin, from a source with at most 5 pF on the pin, the probe card and any filter
       capacitor included
   * - en
     - high, at least 2 us before trim_start rises; at power-up, count the 2 us from the later of
       vdd reaching 1.7 V and en rising (see `Power-down and standby current`_)
   * - inp, inn
     - 0.75 V common mode, no signal needed during the search
   * - clk
     - 20 MHz, 50 % duty cycle
   * - fuse_valid
     - low (an unfused part), so that the filter takes the search register
   * - rst_n
     - low, then high (below)
   * - half_bw
     - either level, set before en rises; the search does not use it

The integration window is two clock periods, so the clock's accuracy enters the trim one for one:
a clock 1 % slow leaves the filter 1 % high in bandwidth. A tester clock within 100 ppm adds nothing
that you can measure.

Search
------

1. Hold rst_n low for at least one clock cycle. Reset is asynchronous. After it, trim_code and
   filter_code read 12, the code before trim, and trim_done is low.
2. Release rst_n. The release is synchronised, so allow two clock cycles before the next step.
3. Raise trim_start and keep it high for at least three clock cycles. The search starts on its
   rising edge, which is synchronised to clk; trim_en rises on the third rising clock edge that sees
   trim_start high. Only an edge counts: a trim_start that is already high when reset or en is
   released starts nothing, so lower it and raise it again.
4. Wait for trim_done. It rises 51 clock cycles after trim_en, so 54 cycles (2.7 us) after
   trim_start is first sampled high. Allow 60 cycles (3.0 us) before you treat a missing trim_done
   as a failure.
5. Read trim_code[4:0]. It holds until the next reset, the next rising edge of trim_start, or
   en falling. en low resets the search like rst_n, so read the code and blow the fuses before you
   power the macro down.

During the search the replica, the comparator and the reference string draw current from vdd
(trim_en high). They turn off with trim_done, so supply current measured afterwards is the filter's
own. To repeat a search, lower trim_start and raise it again.

Fuses
-----

1. Blow trim_code[4:0] into the fuse bank that drives fuse_code[4:0].
2. Raise fuse_valid. The filter's arrays then take fuse_code, and the replica keeps the search
   register.
3. Repeat the search with fuse_valid high. A good part gives a trim_code equal to fuse_code, or one
   step away from it, because the comparator's decision near a code boundary can go either way
   between two searches.
4. Check the filter itself with a tone at the input. The gain at 9.4 MHz must lie within 3 dB of the
   gain at 100 kHz, and the gain at 10.6 MHz must be more than 3 dB below it. This holds the bandwidth
   to 10 MHz within 6 %.

A part that fails step 3 or step 4 is rejected.

5 MHz mode
----------

The same fused code serves both modes. half_bw doubles the integrating capacitors of the filter
only, and the replica keeps its single arrays, so there is no second search and no second fuse bank.
half_bw is a static pin. After it changes, allow 2 us before you measure (own rows
``mode_change_differential`` and ``mode_change_common_mode``).

With the fuses selected, raise half_bw and repeat the tone check. The gain at 4.7 MHz must lie
within 3 dB of the gain at 100 kHz, and the gain at 5.3 MHz must be more than 3 dB below it. A part
that passes the 10 MHz check and fails this one has a fault in its second capacitor bank and is
rejected.

Power-down and standby current
------------------------------

en low powers the whole macro down: the bias cell steers the iref pin's current to vss and holds
every bias line at its rail, the filter's outputs are held at vss, and trim_sar is held in reset.
Keep forcing the 10 uA into iref. The pin then sits at about 8 mV.

1. With the fuses selected and the filter working, lower en.
2. Stop clk (held low) while en is low. trim_sar's flip-flops are clocked even in reset, and at
   20 MHz they draw microamps, more than the macro's standby limit.
3. Wait 10 us, then measure the current into vdd. It must be at most 1 uA at 27 C (own row
   ``standby_supply``, tt) and 10 uA at 85 C (``standby_supply_hot``, ff_hot, 1.9 V). Both outputs
   read below 50 mV from 1 us after en fell.
4. Restart clk, raise en and wait 2 us. The outputs are then within 10 mV of their settled values in
   either mode with up to 5 pF on iref (own rows ``iref_cap_wake_differential``,
   ``iref_cap_wake_common_mode`` and their 5 MHz twins, 1669 ns at worst, ss_cold in the 5 MHz mode).

The wait is the time that the 10 uA takes to charge the iref pin to the bias cell's operating
voltage, plus the filter's own settling. More capacitance on iref adds its charging time to the
wait before the outputs or a search can be used, about 0.1 us for each pF above 5 pF. A search
started before then compares the replica with a reference that has not risen yet, so its code
cannot be trusted, although trim_done rises after its 51 cycles as usual.

The order of the control pins is therefore: half_bw set while en is low, en high, 2 us for the
bias to wake, rst_n released, then trim_start raised. A change of half_bw while en is high is
allowed, and needs the 2 us of the 5 MHz mode section.

Codes at the ends of the range
------------------------------

The array covers 70 % to 146 % of the nominal RC product. Code 0 means that even the smallest
capacitor left the replica's time constant longer than the window, so the part's resistors and
capacitors are at the slow end of the process. Code 31 means the opposite. A part that ends at
code 0 or code 31 may still be inside its bandwidth limit, but the search cannot tell by how much.
Run the tone check of step 4 on it before you blow its fuses, and reject it if the check fails.

In simulation over the crossing corners (``make crossings`` on the circuits of 6eaf4bd, recorded in
the crossings record of the documentation), the searched codes reach both ends of the array: code
0 at fast transistors with the resistors and capacitors high, 1.9 V and 85 C, where the filter read
10.17 MHz, and code 30 at slow transistors with the resistors and capacitors low, 1.7 V and -40 C,
where a part can also end at code 31. The array has no margin left at either end, so a part near
these corners, or one whose own error adds to them, can end at code 0 or 31.

Drift after a single trim
-------------------------

The poly resistors have a positive temperature coefficient and the MIM capacitors have almost none,
so a part trimmed at one temperature drifts when the temperature changes. The table below gives the
drift of a part trimmed at 27 C at the typical corner, from ``make drift``: the code is searched on
the transistor netlist at 27 C, and the bandwidth at -40 and 85 C is taken by AC with the opamp
model fitted at each temperature.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Bandwidth at code 13
     - Drift
     - Code that a search there would give
     - Bandwidth at that code
   * - 27 C (trimmed)
     - 10.04 MHz
     -
     - 13
     - 10.04 MHz
   * - -40 C
     - 10.26 MHz
     - +2.2 %
     - 14
     - 10.03 MHz
   * - 85 C
     - 9.71 MHz
     - -3.2 %
     - 11
     - 10.19 MHz

The model opamps read the bandwidth about 1.2 % higher than the transistor filter does at the
same code (10.04 against 9.92 MHz at tt, code 13), so read the drift from the third column. Both
ends stay inside the bandwidth limit at tt, but together with a part's own trim error the
margin at the ends of the temperature range is smaller than after a trim at temperature. The
figures are from ``make drift`` on the circuits of e4e2eba.
