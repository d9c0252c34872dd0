# Lowpass macro

The lowpass macro is the baseband channel filter of a zero-IF WLAN receiver. It is a fully
differential third-order elliptic active-RC low-pass filter with a 10 MHz bandwidth, built in
SKY130 at 1.8 V. Each integrator uses a feedforward-compensated opamp whose PMOS feedforward pair
shares its bias current with the NMOS second-stage pair, and each of the opamp's two stages has its
own common-mode loop. The RC time constant is trimmed at test: a replica integrator, an auto-zeroed
comparator and a successive-approximation search in SystemVerilog, clocked by the tester, set a 5-bit
code on the capacitor arrays, and the code is read out to fuse pins. A static pin, half_bw, adds a
second capacitor bank to every integrator and halves the bandwidth to 5 MHz with the same code.

```
 inp/inn --[INT1 lossy]--x1--[INT2]--x2--[INT3]--x3--+
                |               ^           |        |
                |               +----x3-----+        |
                +--- x1 ---+------- x2 -------+------ x3 ----+
                           v
                     [SUM] --> outp/outn

 fuse_valid ? fuse_code : search register --> switch_drivers --> the filter's six cap_arrays
 (fuse_valid ? fuse_code : search register) and half_bw --> switch_drivers --> six cap_banks
 search register --> switch_drivers --> the replica's two cap_arrays
 iref --> [bias] --> four opamps, replica opamp, comparator, vref string
 clk, trim_start --> [trim_sar] --reset, auto-zero, strobe--> [replica] --> [comparator] --> trim_sar
```

## Results

Every leaf block but the array switch drivers is drawn: the opamp, the capacitor array and the
mode bank, the trim comparator and the bias cell, each by a gdstk script under `layout/`
(`doc/layout.rst`). Each passes a sign-off of its own (`signoff/opamp.toml`, `signoff/cap_array.toml`,
`signoff/comparator.toml`, `signoff/bias.toml`): DRC, LVS, a capacitance-only extraction and its own
rows on Magic's extracted netlist. In `signoff/lowpass.toml` every drawn block has its layout key,
so every bench of the filter simulates the drawn cells (capacitance only) in the filter and the
replica, through Magic's extraction with each array's fingers merged into one device
(`layout/extract.py`). "Extracted leaf blocks" in the tables below means exactly that; the switch
drivers, the parents and the routing between blocks are schematics with estimated wire loads. The
figures are from CI, `signoff run` on each configuration on a clean clone of 61676e9, 2026-12-25,
with the power-down, the 5 MHz mode's half bias, and the redrawn opamp and bias cell.

| Row | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Bandwidth after trim, typical | 9.4 to 10.6 MHz | 9.92 MHz (code 13) | tt | extracted leaf blocks | CI |
| Bandwidth after trim | 9.4 to 10.6 MHz | 9.83 to 10.09 MHz (codes 4 to 25) | all corners | extracted leaf blocks | CI |
| Bandwidth after trim, 8 mismatch samples | 9.4 to 10.6 MHz | 9.88 to 9.95 MHz (all at code 13) | tt | extracted leaf blocks | CI |
| Bandwidth after trim, 8 mismatch samples (own row) | 9.4 to 10.6 MHz | 9.79 to 10.31 MHz | ss_cold, ff_hot | extracted leaf blocks | CI |
| Attenuation at 20 MHz | at least 28 dB | 38.7 dB worst | ss_cold | extracted leaf blocks | CI |
| Bandwidth error before trim (code 12) | reported | -20.4 to +34.2 % (+1.6 at tt) | ss_cold, ff_hot | extracted leaf blocks | CI |
| Passband ripple, 0.1 MHz to 0.85 f3 (own row) | at most 0.7 dB | 0.64 dB worst (0.44 at tt) | ff_hot | extracted leaf blocks | CI |
| Group delay spread, 0.1 MHz to 0.8 f3 | reported | 32.1 to 37.7 ns | all corners | extracted leaf blocks | CI |
| Differential loop phase margin | at least 45 deg | 49.8 deg worst, the replica held at reset (a follower through its storage capacitors); the filter's own loops 59.5 | ss_cold (filter: ff_hot) | extracted leaf blocks | CI |
| First-stage common-mode loop margin | at least 45 deg | 69.3 deg worst | tt | extracted leaf blocks | CI |
| Second-stage common-mode loop margin | at least 45 deg | 58.8 deg worst | ff_hot | extracted leaf blocks | CI |
| Common-mode loops of the opamp alone | at least 45 deg | 69.7 deg worst | tt | drawn opamp (Magic's netlist) | CI (`signoff/opamp.toml`) |
| Start-up, common-mode error 2 us after the ramp | at most 50 mV | 1.42 mV worst | ss_cold | extracted leaf blocks | CI |
| IM3, 4 and 5 MHz, 150 mV peak each | at most -50 dBc | -58.0 dBc worst | ff_hot | extracted leaf blocks | CI |
| IM3 at typical (stretch) | at most -60 dBc | -76.7 dBc | tt | extracted leaf blocks | CI |
| Output noise, 0.1 to 20 MHz | at most 500 uV | 284 uV | tt | extracted leaf blocks | CI |
| Supply current, trim off | at most 6 mA | 3.12 mA | tt | extracted leaf blocks | CI |
| Output offset sigma, 30 samples (stretch) | at most 5 mV | 3.17 mV | tt | extracted leaf blocks | CI |
| Model IM3 against transistors | within 3 dB | 2.42 dB worst (-60.4 against -58.0 dBc) | ff_hot | model against extracted leaf blocks | CI |
| trim_sar testbench failures, around a replica that ramps with its time constant | 0 | 0 | Icarus | RTL | CI |
| trim_sar outputs unknown after reset | 0 | 0 | Icarus | RTL | CI |
| trim_sar setup slack, OpenROAD flow, 5 % derate | at least 0 ns | 11.83 ns | slow (ss, 1.60 V, -40 C) | routed sky130hd | CI |
| trim_sar hold slack, OpenROAD flow, 5 % derate | at least 0 ns | 0.091 ns | fast (ff, 1.95 V, -40 C) | routed sky130hd | CI |
| trim_sar routing and design-rule violations | 0 | 0 | | routed sky130hd | CI |
| Capacitor array and bank, worst code error against C_u (28 + code), the bank with its mode on against C_u (29.5 + code) | at most 0.25 LSB | 0.154 LSB worst (0.134 at tt) | CI corners | drawn arrays (Magic's netlist) | CI (`signoff/cap_array.toml`) |
| Capacitor array and bank, idle load on the output side | at most 250 fF | 241.7 fF worst (238.1 at tt) | CI corners | drawn arrays (Magic's netlist) | CI (`signoff/cap_array.toml`) |
| Comparator flip point, 0.4 V reference | within 1 mV | 0 mV (flips between -0.25 and +0.25 mV) | CI corners | drawn comparator (Magic's netlist) | CI (`signoff/comparator.toml`) |
| Bias cell output currents, 10 uA into iref | within 5 % of 10 uA | 0.17 % worst (0.10 % at tt) | CI corners | drawn bias cell (Magic's netlist) | CI (`signoff/bias.toml`) |
| Bias cell with half_bw high, filter outputs against 5 uA, trim outputs against 10 uA | within 5 % | 0.17 % worst | CI corners | drawn bias cell (Magic's netlist) | CI (`signoff/bias.toml`) |
| Bias cell with en low: current into any output pin, output lines below vdd, iref pin | at most 10 nA, 20 mV, 50 mV | 1.1e-4 nA, 5.3e-4 mV, 8.2 mV worst | CI corners | drawn bias cell (Magic's netlist) | CI (`signoff/bias.toml`) |
| Comparator lag on the replica's ramp | reported | 0.21 to 0.72 % of the window | CI corners and crossings | extracted leaf blocks | `make trip` |
| Spread of the search's trip (own goal) | at most 0.3 % | 4.03 % over the CI corners, 4.02 % over every corner (open) | CI corners and crossings | extracted leaf blocks | `make trip` |
| Trimmed bandwidth, mean and 3 sigma of 30 mismatch samples (own goal) | within 4 % | tt -1.56 / -0.06 %, ss_cold -3.56 / -0.05 %, ff_hot -1.43 / +4.54 % (open; +3.99 % on e864e67) | tt, ss_cold, ff_hot | extracted leaf blocks | `make datasheet` (tt) and `make mismatch` on 68908a3 |
| Reference's dip after each strobe, and time left once it is back within 0.1 % before the next window | reported | 68 to 97 mV; at least 139 ns | CI corners, with the samples | extracted leaf blocks | CI |

The 5 MHz mode (half_bw high) is judged by the project's own rows in `signoff/lowpass.toml`, at the
code that the one search found for the 10 MHz mode, in the same CI run:

| Row (5 MHz mode) | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Bandwidth | 4.7 to 5.3 MHz | 4.93 to 5.03 MHz | all corners | extracted leaf blocks | CI |
| Bandwidth, 8 mismatch samples | 4.7 to 5.3 MHz | 4.95 to 4.98 MHz | tt | extracted leaf blocks | CI |
| Ratio of the two modes' bandwidths | 0.49 to 0.51 | 0.499 to 0.502 | all corners | extracted leaf blocks | CI |
| Attenuation at 10 MHz | at least 28 dB | 40.1 dB worst | ss_cold | extracted leaf blocks | CI |
| Passband ripple, 0.1 MHz to 0.85 f3 | at most 0.7 dB | 0.61 dB worst (0.45 at tt) | ff_hot | extracted leaf blocks | CI |
| Group delay spread, 0.1 MHz to 0.8 f3 | reported | 65.9 to 75.7 ns | all corners | extracted leaf blocks | CI |
| Differential loop phase margin, codes 0 and 31 | at least 45 deg | 62.9 deg worst | tt | extracted leaf blocks | CI |
| First-stage common-mode loop margin | at least 45 deg | 72.2 deg worst | tt | extracted leaf blocks | CI |
| Second-stage common-mode loop margin | at least 45 deg | 64.2 deg worst | ff_hot | extracted leaf blocks | CI |
| IM3, 2 and 2.5 MHz, 150 mV peak each, opamps at half bias | at most -50 dBc | -53.7 dBc worst (-70.5 at tt, -73.9 at ss_cold) | tt, ss_cold and ff_hot | extracted leaf blocks | CI |
| Model IM3 against transistors, model fitted at half bias | within 3 dB | 2.83 dB worst (-56.5 against -53.7 dBc) | ff_hot | model against extracted leaf blocks | CI |
| Output noise, 0.1 to 10 MHz | at most 500 uV | 229 uV | tt | extracted leaf blocks | CI |
| Supply current, trim off | at most 2 mA | 1.56 mA | tt | extracted leaf blocks | CI |
| Outputs 2 us after half_bw changes, 300 mV differential DC input, codes 0 and 31 | within 10 mV | 0.0084 mV differential, 0.00001 mV common mode, worst; peak excursion 188 mV differential when half_bw rises, 39 mV when it falls, 24 mV common mode | all corners and 2 samples at tt | extracted leaf blocks | CI |

Power-down (en low) is judged by the project's own rows, in the same CI run. The standby benches
enter power-down from the working filter with 300 mV of differential DC at the input and the
tester's 10 uA still forced into iref; trim_sar runs in Icarus and its current is in no figure. The
wake-up runs twice, with an ideal 10 uA source on iref and with 5 pF beside it, the most that the
pin table allows: the 10 uA must charge the pin before any bias line carries current.

| Row (power-down) | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Supply current 10 us after en falls | at most 1 uA at tt, 10 uA at ff_hot | 0.015 uA at tt, 1.59 uA at ff_hot (0.009 at ss_cold), iref pin at 7.9 to 8.2 mV | tt, ff_hot | extracted leaf blocks | CI |
| Outputs from 1 us after en falls | below 50 mV | 12.1 mV worst | ff_hot | extracted leaf blocks | CI |
| comp_out's distance from the nearer rail with en low | at most 50 mV | 0.0006 mV worst | tt | extracted leaf blocks | CI |
| Differential and common-mode output 2 us after en rises, 10 MHz mode, ideal 10 uA source on iref | within 10 mV | 0.00001 mV worst; within 10 mV after 649 ns at worst | all corners | extracted leaf blocks | CI |
| The same, 5 MHz mode | within 10 mV | 0.041 mV worst; within 10 mV after 1170 ns at worst | all corners | extracted leaf blocks | CI |
| The same with 5 pF from iref to vss, 10 MHz mode | within 10 mV | 0.0022 mV worst; within 10 mV after 1132 ns at worst | all corners | extracted leaf blocks | CI on 10829e0 |
| The same with 5 pF, 5 MHz mode | within 10 mV | 0.83 mV worst; within 10 mV after 1669 ns at worst | all corners | extracted leaf blocks | CI on 10829e0 |

CI is `.ci/run` on a clean clone of this repository. On 61676e9 (2026-12-25, `time .ci/run` with an
empty HOME) it took 23 min 26 s on 8 cores (112.8 CPU minutes, user plus sys: 110 min 0 s and 2 min
46 s) and ended SIGNOFF PASS for all five configurations: the filter, the opamp, the arrays, the
comparator and the bias cell. The last run, on 5c7cdd7, whose circuits and rows are the same and
whose logic testbench folds two cases into one task, ended the same with every figure of the
filter's table equal, in 22 min 5 s and 112.8 CPU minutes (109 min 56 s and 2 min 50 s). The
final run, on fc6fd7d (`CI=true`, a clone beside the project so that the locked limits are
compared), whose benches share one held-input helper and one windowed mean with no figure changed,
ended SIGNOFF PASS for all five with every figure of the filter's table equal again, in 21 min 58 s
and 109.6 CPU minutes (106 min 53 s and 2 min 42 s). The run on 10829e0 (`CI=true`, a clone beside the
project), which adds the bench `wake_iref` and its four rows, ended SIGNOFF PASS for all five in 36
min 15 s and 196.1 CPU minutes (192 min 26 s and 3 min 38 s), over the 160 CPU minutes that CI is
held to (`signoff/pending`, `ci_cpu_minutes`). Every bench took 1.3 to 2.1 times its minutes in the
table below (`make ci-cost`: 249.9 minutes in all against 149.4), benches that the change did not
touch among them, and `wake_iref` took 4.9 minutes (3 runs, 2.0 %). On this machine a CPU-bound
Python loop took 3.16 s of CPU alone and 3.24 to 5.06 s each with eight at once. The run before, on 6eaf4bd, whose circuits and rows are the same,
ended the same except for the planted fault `floating_bias_line`, whose copy was not yet told to
rebuild the bias cell's layout, and took 20 min 58 s and 106.2 CPU minutes. The CI before power-down
and the half bias (c5dd44d) took 68.2 CPU minutes. On 2 cores CI would take about an hour, an
estimate from the CPU time that was not run. Each bench's time in the run on 61676e9, from `make
ci-cost` (the sum of its runs' times, each run one process on one thread):

| Bench | Runs | Minutes | Share |
|---|---|---|---|
| fault `sum_bias_on_int3` (reruns model, now in both modes) | 20 | 25.6 | 17.1 % |
| trim (3 searches of the whole macro, 24 samples on the short search) | 27 | 21.1 | 14.1 % |
| fault `bank_tie_on_mode_gate` (reruns trim, whole-macro search) | 20 | 16.0 | 10.7 % |
| fault `no_sum_phase_lead` (reruns stability) | 20 | 14.6 | 9.8 % |
| mode_change (3 corners and 2 samples, codes 0 and 31) | 5 | 13.8 | 9.2 % |
| model (both bias levels and both modes) | 3 | 11.0 | 7.4 % |
| offset (30 samples) | 30 | 9.3 | 6.2 % |
| stability | 3 | 5.7 | 3.8 % |
| im3_half (now also at ss_cold) | 3 | 5.5 | 3.7 % |
| stability_half | 3 | 4.5 | 3.0 % |
| im3 | 3 | 4.0 | 2.7 % |
| wake (new: both modes from power-down) | 3 | 3.7 | 2.5 % |
| standby (new: entry into power-down) | 3 | 3.5 | 2.3 % |
| comparator (`signoff/comparator.toml`) | 3 | 3.4 | 2.3 % |
| fault `floating_bias_line` (new: reruns standby) | 19 | 2.6 | 1.7 % |
| flow | 1 | 1.5 | 1.0 % |
| startup, supply (both modes), noise, noise_half | 6 | 2.3 | 1.5 % |
| the other configurations' benches, faults, DRC, LVS and extraction (the bias cell's new standby bench 0.1), the filter's cell extractions, logic and `late_strobe` | 62 | 1.3 | 0.9 % |
| all | 234 | 149.4 | 100 % |

The table sums each run's wall time, 149.4 minutes against the 112.8 CPU minutes that `time` gave:
signoff runs more simulations at once than there are cores, so each run's wall time holds some
waiting, and the shares are nearer than the minutes. The new benches and the new fault take 9.8
minutes, and the model bench in both modes with its fault 36.6 against 10.5 in the run on c5dd44d.
The rest of the rise from 68.2 CPU minutes is the same work taking longer in this run
(`no_sum_phase_lead` reran a stability bench of about the same size in 14.6 minutes against 6.9),
which the earlier runs had shown as a spread of about a quarter.

The trim bench searches the whole macro at its three nominal runs, for the rows `function_typical`
and `bandwidth`, so that the filter and the logic run together at every CI corner; its mismatch
samples, and the IM3, noise and model benches, search the trim branch alone (bias cell, replica,
comparator and trim_sar) and take the filter in their own decks at the searched code. The planted
fault `bank_tie_on_mode_gate` reruns the trim bench's nominal runs and so still searches the whole
macro, since the bench cannot tell a fault's run from the nominal one.

No check of CI judges the items in `signoff/pending`: the project's own goal for the spread of the
trim's trip over corners (4.03 % over the CI corners, against 0.3 %), the crossings whose searches
reach the array's ends (code 0 at ff_hot_high, code 30 at ss_cold_low, where a part can also end at
31), the macro's layout above the leaf blocks, two parts of the arrays' planned
matching that are not drawn (switches beside their units, bottom-plate tracks of equal length),
CI's own CPU time (196.1 CPU minutes on 10829e0 against the 160 held, above), and the goal for the mean and three sigma of 30 mismatch samples, which is met at tt and ss_cold but
reads +4.54 % at ff_hot against 4 % since the bias cell and the opamp were redrawn (its best figure
was +3.99 %, `doc/matching.rst`). The lag and trip figures come from `make trip`,
which CI does not run. The noise bench also checks that the poly
resistors make noise in `.noise`: R0 alone gives 1.000 times the noise of an ideal resistor of R0's
own resistance at the corner, which a second R0's DC current gives.

CI also plants seven faults, each a patch under `tests/faults/` that signoff applies to a copy of the
project, and each must make its row, or LVS, fail:

| Fault | Where | What goes wrong | Row that catches it |
|---|---|---|---|
| `no_sum_phase_lead` | circuit (filter) | SUM loses the phase-lead capacitors beside its resistors | `loop_phase_margin` |
| `bank_tie_on_mode_gate` | circuit (filter) | the six second-bank instances take the mode gate line on their mode tie pin, so in the 5 MHz mode a switch resistance sits across each integrator | `half_bw_ratio` |
| `sum_bias_on_int3` | circuit (filter) | SUM's bias pin is wired to INT3's bias line, so the two opamps share 10 uA and the filter leaves the opamp model fitted at 10 uA | `model_agreement` |
| `ff_well_on_vdd` | layout (opamp) | the feedforward pair's n-well and guard ring are tied to vdd instead of its source | LVS (`signoff/opamp.toml`) |
| `tie_on_bit_gate` | layout (cap_array) | bit 4's tie switch is drawn with its gate on the bit switch's gate line, so the tie is on whenever the bit is and joins a to b | LVS (`signoff/cap_array.toml`) |
| `latch_source_swapped` | layout (comparator) | the sources of one cross-coupled latch nfet are wired to the other side's node, as if its line of the device table were copied from its partner | LVS (`signoff/comparator.toml`) |
| `late_strobe` | logic (trim_sar) | the comparator is strobed one cycle late, after 150 ns of integration | `logic_bench` |

Runs outside CI are make targets, and their results are in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossing corners and input common modes | `doc/crossings.rst` |
| `make trip` | the trip bench at the CI corners and the crossings: the window at which the search's decision turns, the comparator's lag and the replica's held output | `doc/matching.rst` |
| `make scaling` | the filter's bandwidth and the replica's time constant against the code, fitted to the array's units, at the CI corners | `doc/matching.rst` |
| `make mismatch` | the trim bench with 30 mismatch samples at tt, or at `MISMATCH_CORNER`, mean and 3 sigma | `doc/matching.rst` |
| `make offset-budget` | the opamp's offset by device pair, against 40 samples | `doc/matching.rst` |
| `make comparator` | the comparator bench at every corner on the filter's configuration, with the drawn comparator's merged netlist; CI runs the same bench on `signoff/comparator.toml` | `doc/layout.rst` |
| `make flow` | trim_sar through the kit's OpenROAD flow into `build/flow` | the flow bench's rows above |
| `make im3-amplitude` | two tones at seven amplitudes on the fitted opamp model, tt and ff_hot, and the in-band IIP3 | `doc/model.rst` |
| `make iip3-sweep` | two tones 1 MHz apart across each mode's passband on the fitted model, tt and ff_hot, the worst in-band IIP3 and the reference paper's figure of merit | `doc/model.rst` |
| `make drift` | a search at 27 C, the code held at -40 and 85 C, on the fitted model | `doc/tester_procedure.rst` |
| `make area` | the filter core's and the macro's area: drawn blocks from their GDS, the rest estimated from the schematics | `doc/datasheet.rst` |
| `make datasheet` | the trim bench at every corner, IM3 and noise at tt, and the mismatch run's bandwidths | `doc/datasheet_*.png`, `doc/datasheet.rst` |
| `make ci-cost` | each bench's time in the last `signoff run` of every configuration, from its runs' start and end files | this README, CI section |
| `make short-search` | the search in the trim branch's deck against the whole macro's at tt: codes, window figures and time | `doc/design_review.rst` (case 29) |
| `make headroom` | the headroom bench at ss_cold on the schematic, whose device names it reads, every filter opamp's tails in both modes; no row reads it, so CI does not run it | `doc/crossings.rst` |
| `make replica-noise` | `.noise` of the voltage that the replica stores with its offset at reset, at the CI corners | `doc/matching.rst` |

Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

## Building and testing

You need ngspice with its d_cosim Icarus shim (`ivlng.so`), Icarus Verilog, Magic and KLayout, OpenVAF, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with gdstk and matplotlib, GNU make,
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
| iref | in | 10 uA reference current into the pin, from a source with at most 5 pF on the pin; each pF more adds about 0.1 us to the 2 us wake-up (datasheet, section Modes) |
| en | in | high to run; low powers the macro down: bias off, outputs held at vss, trim_sar in reset |
| trim_en, rep_reset, comp_az, comp_strobe | in | trim controls from trim_sar |
| comp_out | out | comparator decision to trim_sar |
| code0 to code4 | in | search register to the replica's arrays |
| fcode0 to fcode4 | in | fuse multiplexer output to the filter's arrays |
| half_bw | in | static mode pin: high doubles the filter's integrating capacitors and halves its opamps' bias for a 5 MHz bandwidth |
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
| circuits/ | one SPICE subcircuit per block: opamp, cap_array, cap_bank, switch_driver, comparator, bias (leaf cells), filter, replica, lowpass (parents) |
| rtl/ | trim_sar in SystemVerilog |
| model/ | the opamp's Verilog-A model (`make` compiles it with OpenVAF) |
| flow/ | trim_sar's configuration and constraints for the kit's OpenROAD flow |
| benches/ | ngspice decks and Python command benches that signoff runs |
| measure/ | the measurements of the benches (bandwidth, attenuation, IM3, loop gain) and the model's fits |
| layout/ | one gdstk script per drawn block (opamp, cap_array with cap_bank, comparator, bias) and the helpers they share (`layout/common.py`), the extracted netlist for the filter's benches (`layout/extract.py`) and the picture script |
| tools/ | gm/ID tables from the PDK's models (`make gmid`, `tools/gmid_lookup.py`), crossing and mismatch runs, the offset budget, the model's records, the datasheet's plots, CI's time by bench |
| tests/ | unit tests of the measurements, the trim_sar testbench, planted faults |
| doc/ | the datasheet, the tester procedure, the opamp model, the design review table, the design failures met, crossings, matching and the drawn blocks' layouts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
