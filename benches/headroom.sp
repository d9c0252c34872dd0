Tail headroom of the filter opamps
.include benches/idle_macro.sp

* supply, logic level and common mode
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}
vcm_source vcm_drive 0 0.75

.control
* 10 MHz mode, then the 5 MHz mode at its lower bias
set prefix = ""
foreach mode 0 1
alterparam halfbw=$mode
reset
op

* V_DS - V_DSAT of every tail in mV, magnitudes for the pfets. The term 0*v(vdd) makes a
* failed operating point print no number, where the device query alone would read zero.

* INT1
let headroom = (abs(@m.xdut.xfilter.xint1.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint1.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int1_mt1_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint1.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint1.xmt2.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int1_mt2_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint1.xmt4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xint1.xmt4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int1_mt4_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint1.xmt3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint1.xmt3.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int1_mt3_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint1.xmt5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint1.xmt5.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int1_mt5_mv = $&headroom"

* INT2
let headroom = (abs(@m.xdut.xfilter.xint2.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint2.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int2_mt1_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint2.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint2.xmt2.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int2_mt2_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint2.xmt4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xint2.xmt4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int2_mt4_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint2.xmt3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint2.xmt3.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int2_mt3_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint2.xmt5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint2.xmt5.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int2_mt5_mv = $&headroom"

* INT3
let headroom = (abs(@m.xdut.xfilter.xint3.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint3.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int3_mt1_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint3.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint3.xmt2.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int3_mt2_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint3.xmt4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xint3.xmt4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int3_mt4_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint3.xmt3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint3.xmt3.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int3_mt3_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xint3.xmt5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xint3.xmt5.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_int3_mt5_mv = $&headroom"

* SUM
let headroom = (abs(@m.xdut.xfilter.xsum.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xsum.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_sum_mt1_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xsum.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xsum.xmt2.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_sum_mt2_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xsum.xmt4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xfilter.xsum.xmt4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_sum_mt4_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xsum.xmt3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xsum.xmt3.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_sum_mt3_mv = $&headroom"
let headroom = (abs(@m.xdut.xfilter.xsum.xmt5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfilter.xsum.xmt5.msky130_fd_pr__pfet_01v8[vdsat]))*1000 + 0*v(vdd)
echo "{$prefix}headroom_sum_mt5_mv = $&headroom"
set prefix = half_
end
.endc
.end
