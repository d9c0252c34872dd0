Bias cell output currents and reference string
* supply, enables, common mode and reference current
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vhalf half_bw 0 0
vtrim trim_en 0 {vdd}
vcm_source vcm 0 0.75
iref_source vdd iref 10u

* Loads as at the macro: the opamps' diode-connected bias pfet on the filter and replica outputs,
* the comparator's on ib_cmp. A 0 V source in each branch reads the current sunk by the pin.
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
save v(vrefp) v(vrefn) v(vcm) v(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6)

* full bias: output currents in uA, and the worst error against 10 uA in percent
op
let i_int1 = i(vsense1)*1e6
let i_int2 = i(vsense2)*1e6
let i_int3 = i(vsense3)*1e6
let i_sum = i(vsense4)*1e6
let i_rep = i(vsense5)*1e6
let i_cmp = i(vsense6)*1e6
echo "i_int1_ua = $&i_int1"
echo "i_int2_ua = $&i_int2"
echo "i_int3_ua = $&i_int3"
echo "i_sum_ua = $&i_sum"
echo "i_rep_ua = $&i_rep"
echo "i_cmp_ua = $&i_cmp"
let errors = vector(6)
let errors[0] = abs(i_int1 - 10)*10
let errors[1] = abs(i_int2 - 10)*10
let errors[2] = abs(i_int3 - 10)*10
let errors[3] = abs(i_sum - 10)*10
let errors[4] = abs(i_rep - 10)*10
let errors[5] = abs(i_cmp - 10)*10
let worst = vecmax(errors)
echo "worst_error_pct = $&worst"

* reference string halves in mV
let upper = (v(vrefp) - v(vcm))*1000
let lower = (v(vcm) - v(vrefn))*1000
echo "vrefp_vcm_mv = $&upper"
echo "vcm_vrefn_mv = $&lower"

* half bias: the filter outputs against 5 uA, the trim outputs still against 10 uA
let supply = v(vdd)
alter vhalf dc = supply
op
let i_int1 = i(vsense1)*1e6
let i_int2 = i(vsense2)*1e6
let i_int3 = i(vsense3)*1e6
let i_sum = i(vsense4)*1e6
let i_rep = i(vsense5)*1e6
let i_cmp = i(vsense6)*1e6
echo "half_i_int1_ua = $&i_int1"
echo "half_i_int2_ua = $&i_int2"
echo "half_i_int3_ua = $&i_int3"
echo "half_i_sum_ua = $&i_sum"
echo "half_i_rep_ua = $&i_rep"
echo "half_i_cmp_ua = $&i_cmp"
let errors = vector(6)
let errors[0] = abs(i_int1 - 5)*20
let errors[1] = abs(i_int2 - 5)*20
let errors[2] = abs(i_int3 - 5)*20
let errors[3] = abs(i_sum - 5)*20
let errors[4] = abs(i_rep - 10)*10
let errors[5] = abs(i_cmp - 10)*10
let worst = vecmax(errors)
echo "half_worst_error_pct = $&worst"
.endc
.end
