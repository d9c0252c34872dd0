# Lowpass macro

The lowpass macro is the baseband channel filter of a zero-IF WLAN receiver. It is a fully
differential third-order elliptic active-RC low-pass filter with a 10 MHz bandwidth, built in
SKY130 at 1.8 V. Each integrator uses a feedforward-compensated opamp whose PMOS feedforward pair
shares its bias current with the NMOS second-stage pair, and each of the opamp's two stages has its
own common-mode loop. The RC time constant is trimmed at test: a replica integrator, an auto-zeroed
comparator and a successive-approximation search in SystemVerilog, clocked by the tester, set a 5-bit
code on the capacitor arrays, and the code is read out to fuse pins.

```
 inp/inn --[INT1 lossy]--x1--[INT2]--x2--[INT3]--x3--+
                |               ^           |        |
                |               +----x3-----+        |
                +--- x1 ---+------- x2 -------+------ x3 ----+
                           v
                     [SUM] --> outp/outn

 fuse_valid ? fuse_code : search register --> the filter's six cap_arrays
 search register --> the replica's two cap_arrays
 iref --> [bias] --> four opamps, replica opamp, comparator, vref string
 clk, trim_start --> [trim_sar] --reset, auto-zero, strobe--> [replica] --> [comparator] --> trim_sar
```

## Results

Every figure below is from the schematic with estimated wire loads; no block is drawn yet. Each
was made by the command in the Run column on 2026-12-23.

RESULTS_TABLE

Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

## Building and testing

You need ngspice with its d_cosim Icarus shim (`ivlng.so`), Icarus Verilog, Python 3, GNU make,
the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off
tool and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Build everything and run the trim search and the trimmed filter at the typical corner:

    make typical

Run the tests, as CI does (build from source, unit tests of the measurements, `signoff run` on
every configuration in `signoff/`, then the pending list):

    make test

`.ci/run` installs what the tests need and then runs `make test`.

## Macro pins

| Pin | Direction | Use |
|---|---|---|
| inp, inn | in | signal, common mode 0.75 V, from 50 Ohm per side |
| outp, outn | out | signal, common mode 0.75 V, into 1 pF per side |
| vcm | in | 0.75 V common-mode reference |
| iref | in | 10 uA reference current into the pin |
| en | in | filter enable |
| trim_en, rep_reset, comp_az, comp_strobe | in | trim controls from trim_sar |
| comp_out | out | comparator decision to trim_sar |
| code0 to code4 | in | search register to the replica's arrays |
| fcode0 to fcode4 | in | fuse multiplexer output to the filter's arrays |
| vdd, vss | supply | 1.7 to 1.9 V, -40 to 85 C |

trim_sar takes `clk`, `rst_n`, `trim_start`, `comp_out`, `fuse_code[4:0]` and `fuse_valid`, and
drives the trim controls, `trim_done`, `trim_code[4:0]` (to the fuse pins) and `filter_code[4:0]`.
After reset the code is 12. A search enables the trim blocks, waits 16 cycles, and for each bit from
the most significant holds the replica in reset for 4 cycles, releases it, moves the comparator off
the reference 1.5 cycles later and strobes exactly 2 cycles after the release. A bit is kept when the
replica's output is above the reference.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: opamp, cap_array, comparator, bias (leaf cells), filter, replica, lowpass (parents) |
| rtl/ | trim_sar in SystemVerilog |
| benches/ | ngspice decks and Python command benches that signoff runs |
| measure/ | the measurements of the benches (bandwidth, attenuation, IM3, loop gain) |
| tools/ | gm/ID tables from the PDK's models (`make gmid`, `tools/gmid_lookup.py`) |
| tests/ | unit tests of the measurements, the trim_sar testbench, planted faults |
| doc/ | the design review table and the design failures met |
| signoff/ | sign-off configuration, the locked limits and the pending list |
