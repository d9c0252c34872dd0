Output offset of the lowpass macro
.include benches/idle_macro.sp

* supply, logic level and common mode
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}
vcm_source vcm_drive 0 0.75

.control
save v(outp) v(outn)
tran 2n 2u
let difference = v(outp) - v(outn)
meas tran offset find difference at=2u
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
