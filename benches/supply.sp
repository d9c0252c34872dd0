Supply current of the lowpass macro with trim off
.include benches/idle_macro.sp

* iref and the logic levels have their own source, so vsupply carries the macro's current alone
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}
vcm_source vcm_drive 0 0.75

.control
save i(vsupply)
tran 2n 2u
meas tran idd avg i(vsupply) from=1u to=2u
let idd_ma = -idd * 1000
echo "idd_ma = $&idd_ma"

* 5 MHz mode
alterparam halfbw=1
reset
tran 2n 2u
meas tran half_idd avg i(vsupply) from=1u to=2u
let half_idd_ma = -half_idd * 1000
echo "half_idd_ma = $&half_idd_ma"
.endc
.end
