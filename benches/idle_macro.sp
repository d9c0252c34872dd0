* Idle lowpass macro at code 12
.include circuits/resistors.spice
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/lowpass.spice

* The including deck drives vdd, logic and vcm_drive.
xdut inp inn outp outn vcm iref en trim_en rep_reset comp_az comp_strobe comp_out
+ code0 code1 code2 code3 code4 fcode0 fcode1 fcode2 fcode3 fcode4 half_bw vdd 0 lowpass

* reference current and enable from the logic level
iref logic iref 10u
ren logic en 1k

* inputs at the common mode through 50 Ohm, 1 pF loads
rcm vcm_drive vcm 50
.param vincm=0.75
vin_offset in_drive vcm_drive {vincm-0.75}
rinp in_drive inp 50
rinn in_drive inn 50
cloadp outp 0 1p
cloadn outn 0 1p

* trim circuits powered down, code 12 on the filter, mode from the parameter halfbw
.param halfbw=0
vhalf_bw half_drive 0 {halfbw*vdd}
rhalf_bw half_drive half_bw 1k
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
