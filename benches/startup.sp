Supply ramp start-up of the lowpass macro
.include benches/idle_macro.sp

* supply, logic level and common mode ramp together from zero in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic logic 0 pwl(0 0 1u {vdd})
vcm_source vcm_drive 0 pwl(0 0 1u 0.75)

.control
save v(xdut.xfilter.x1p) v(xdut.xfilter.x1n) v(xdut.xfilter.x2p) v(xdut.xfilter.x2n)
+ v(xdut.xfilter.x3p) v(xdut.xfilter.x3n) v(outp) v(outn)
tran 2n 3u uic
* common-mode error of every filter opamp 2 us after the ramp
let e1 = abs((v(xdut.xfilter.x1p) + v(xdut.xfilter.x1n)) / 2 - 0.75) * 1000
let e2 = abs((v(xdut.xfilter.x2p) + v(xdut.xfilter.x2n)) / 2 - 0.75) * 1000
let e3 = abs((v(xdut.xfilter.x3p) + v(xdut.xfilter.x3n)) / 2 - 0.75) * 1000
let e4 = abs((v(outp) + v(outn)) / 2 - 0.75) * 1000
meas tran cm_int1 find e1 at=3u
meas tran cm_int2 find e2 at=3u
meas tran cm_int3 find e3 at=3u
meas tran cm_sum find e4 at=3u
echo "cm_error_mv = $&cm_int1"
echo "cm_error_mv = $&cm_int2"
echo "cm_error_mv = $&cm_int3"
echo "cm_error_mv = $&cm_sum"
.endc
.end
