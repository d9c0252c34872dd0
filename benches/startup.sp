Supply ramp start-up of the lowpass macro
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/lowpass.spice

xdut inp inn outp outn vcm iref en trim_en rep_reset comp_az comp_strobe comp_out
+ code0 code1 code2 code3 code4 fcode0 fcode1 fcode2 fcode3 fcode4 vdd 0 lowpass

* supply and references ramp together from zero in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vcm_source vcm_drive 0 pwl(0 0 1u 0.75)
rcm vcm_drive vcm 50
iref vdd iref 10u
ren vdd en 1k

* inputs at the common mode through 50 Ohm, 1 pF loads
rinp vcm_drive inp 50
rinn vcm_drive inn 50
cloadp outp 0 1p
cloadn outn 0 1p

* trim circuits off, code 12 on the filter
rtrim trim_en 0 1k
rreset vdd rep_reset 1k
raz vdd comp_az 1k
rstrobe comp_strobe 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rfcode0 fcode0 0 1k
rfcode1 fcode1 0 1k
rfcode2 vdd fcode2 1k
rfcode3 vdd fcode3 1k
rfcode4 fcode4 0 1k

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
