Bias cell power-down
* supply and enables: en falls at 1 us, trim_en stays high
vsupply vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
vhalf half_bw 0 0
vtrim trim_en 0 {vdd}
vcm_source vcm 0 0.75

* The tester keeps forcing its 10 uA into iref through power-down.
iref_source vdd iref 10u

* Loads as at the macro: the opamps' diode-connected bias pfet on the filter and replica outputs,
* the comparator's on ib_cmp. A line that no pull-up holds settles where its diode meets the sink's
* leakage, well below vdd.
xload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload3 load3 load3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload4 load4 load4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload5 load5 load5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload6 load6 load6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
vsense1 load1 ib_int1 0
vsense2 load2 ib_int2 0
vsense3 load3 ib_int3 0
vsense4 load4 ib_sum 0
vsense5 load5 ib_rep 0
vsense6 load6 ib_cmp 0

* replica input resistance on each end of the reference string
rload_p vrefp vcm 59k
rload_n vrefn vcm 59k

xdut iref en half_bw trim_en vcm ib_int1 ib_int2 ib_int3 ib_sum ib_rep ib_cmp vrefp vrefn vdd 0 bias

.control
save v(vdd) v(iref) v(ib_int1) v(ib_int2) v(ib_int3) v(ib_sum) v(ib_rep) v(ib_cmp)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6)

* Run from the working state into power-down, because an operating point alone would settle a
* floating line wherever its diode happens to leave it. Gear integration, because the trapezoidal
* rule leaves the held lines ringing at a few nA.
option method=gear
tran 10n 11u

* pin currents in nA and line drops below vdd in mV at the last point, 10 us after en falls
let last = length(time) - 1
let when = time[last]*1e6
echo "standby_time_us = $&when"
let sinks = vector(6)
let drops = vector(6)
let sinks[0] = i(vsense1)[last]*1e9
let drops[0] = (v(vdd)[last] - v(ib_int1)[last])*1000
let sinks[1] = i(vsense2)[last]*1e9
let drops[1] = (v(vdd)[last] - v(ib_int2)[last])*1000
let sinks[2] = i(vsense3)[last]*1e9
let drops[2] = (v(vdd)[last] - v(ib_int3)[last])*1000
let sinks[3] = i(vsense4)[last]*1e9
let drops[3] = (v(vdd)[last] - v(ib_sum)[last])*1000
let sinks[4] = i(vsense5)[last]*1e9
let drops[4] = (v(vdd)[last] - v(ib_rep)[last])*1000
let sinks[5] = i(vsense6)[last]*1e9
let drops[5] = (v(vdd)[last] - v(ib_cmp)[last])*1000

* each line, then the worst of the six
let figure = sinks[0]
echo "standby_sink_int1_na = $&figure"
let figure = sinks[1]
echo "standby_sink_int2_na = $&figure"
let figure = sinks[2]
echo "standby_sink_int3_na = $&figure"
let figure = sinks[3]
echo "standby_sink_sum_na = $&figure"
let figure = sinks[4]
echo "standby_sink_rep_na = $&figure"
let figure = sinks[5]
echo "standby_sink_cmp_na = $&figure"
let figure = drops[0]
echo "standby_drop_int1_mv = $&figure"
let figure = drops[1]
echo "standby_drop_int2_mv = $&figure"
let figure = drops[2]
echo "standby_drop_int3_mv = $&figure"
let figure = drops[3]
echo "standby_drop_sum_mv = $&figure"
let figure = drops[4]
echo "standby_drop_rep_mv = $&figure"
let figure = drops[5]
echo "standby_drop_cmp_mv = $&figure"
let figure = vecmax(sinks)
echo "standby_sink_na = $&figure"
let figure = vecmax(drops)
echo "standby_drop_mv = $&figure"
let figure = v(iref)[last]*1000
echo "standby_iref_mv = $&figure"
.endc
.end
