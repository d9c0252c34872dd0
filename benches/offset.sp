Output offset of the lowpass macro
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/lowpass.spice

xdut inp inn outp outn vcm iref en trim_en rep_reset comp_az comp_strobe comp_out
+ code0 code1 code2 code3 code4 fcode0 fcode1 fcode2 fcode3 fcode4 vdd 0 lowpass

* supply, references and inputs at the common mode
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}
vcm_source vcm_drive 0 0.75
rcm vcm_drive vcm 50
iref logic iref 10u
ren logic en 1k
rinp vcm_drive inp 50
rinn vcm_drive inn 50
cloadp outp 0 1p
cloadn outn 0 1p

* trim circuits powered down, code 12 on the filter
rtrim trim_en 0 1k
rreset logic rep_reset 1k
raz logic comp_az 1k
rstrobe comp_strobe 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rfcode0 fcode0 0 1k
rfcode1 fcode1 0 1k
rfcode2 logic fcode2 1k
rfcode3 logic fcode3 1k
rfcode4 fcode4 0 1k

.control
save v(outp) v(outn)
tran 2n 2u
let difference = v(outp) - v(outn)
meas tran offset find difference at=2u
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
