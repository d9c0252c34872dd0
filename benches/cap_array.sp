capacitor arrays against the code, and their idle load on the output side
* Each cell appears twice: once driven at a with b held, where the current into b gives C(a, b),
* and once driven at b with a held, where the current out of b less the current into a gives the
* load on b from everything else. The gate lines are ideal sources, so they are AC ground.

vsup sup 0 {vdd}

* driven at a
va1 a1 0 dc 0.75 ac 1
vb1 b1 0 dc 0.75 ac 0
xarray_ab a1 b1 g0 g1 g2 g3 g4 t0 t1 t2 t3 t4 0 cap_array
va2 a2 0 dc 0.75 ac 1
vb2 b2 0 dc 0.75 ac 0
xbank_ab a2 b2 mg mt g0 g1 g2 g3 g4 t0 t1 t2 t3 t4 0 cap_bank

* driven at b
va3 a3 0 dc 0.75 ac 0
vb3 b3 0 dc 0.75 ac 1
xarray_b a3 b3 g0 g1 g2 g3 g4 t0 t1 t2 t3 t4 0 cap_array
va4 a4 0 dc 0.75 ac 0
vb4 b4 0 dc 0.75 ac 1
xbank_b a4 b4 mg mt g0 g1 g2 g3 g4 t0 t1 t2 t3 t4 0 cap_bank

* gate and tie lines, set by the code below
vg0 g0 0 dc 0
vg1 g1 0 dc 0
vg2 g2 0 dc 0
vg3 g3 0 dc 0
vg4 g4 0 dc 0
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vmg mg 0 dc 0
vmt mt 0 dc 0

.control
save v(sup) i(va1) i(vb1) i(va2) i(vb2) i(va3) i(vb3) i(va4) i(vb4)
op
let supply = v(sup)
set high = "$&supply"

setplot new
set store = $curplot
let array_ab = vector(32)
let bank_ab = vector(32)
let array_idle = vector(32)
let bank_idle = vector(32)
let bank_off_ab = 0
let bank_off_idle = 0

* every code with the bank's mode switch on, each gate and its tie driven in opposition
alter vmg dc = $high
alter vmt dc = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let state = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    let gate = state * $high
    let tie = (1 - state) * $high
    alter vg$bit dc = $&gate
    alter vt$bit dc = $&tie
  end
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  let {$store}.array_ab[$code] = imag(i(vb1)) / omega
  let {$store}.bank_ab[$code] = imag(i(vb2)) / omega
  let {$store}.array_idle[$code] = imag(-i(vb3) - i(va3)) / omega
  let {$store}.bank_idle[$code] = imag(-i(vb4) - i(va4)) / omega
end

* 10 MHz mode: every bank gate off and every tie on
alter vmg dc = 0
alter vmt dc = $high
foreach bit 0 1 2 3 4
  alter vg$bit dc = 0
  alter vt$bit dc = $high
end
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let {$store}.bank_off_ab = imag(i(vb2)) / omega
let {$store}.bank_off_idle = imag(-i(vb4) - i(va4)) / omega

* least-squares unit through the origin, and the worst step from the line in units
setplot $store
let array_units = vector(32) + 28
let bank_units = vector(32) + 29.5
let array_unit = mean(array_units * array_ab) / mean(array_units * array_units)
let bank_unit = mean(bank_units * bank_ab) / mean(bank_units * bank_units)
let array_error = vecmax(abs(array_ab - array_unit * array_units)) / array_unit
let bank_error = vecmax(abs(bank_ab - bank_unit * bank_units)) / bank_unit
* the larger of two values x and y as (x + y + |x - y|) / 2, since '>' would redirect the output
let error = (array_error + bank_error + abs(array_error - bank_error)) / 2
let array_load = vecmax(array_idle)
let bank_on = vecmax(bank_idle)
let bank_load = (bank_on + bank_off_idle + abs(bank_on - bank_off_idle)) / 2
let load = (array_load + bank_load + abs(array_load - bank_load)) / 2

let array_unit_ff = array_unit * 1e15
let bank_unit_ff = bank_unit * 1e15
let array_code0_ff = array_ab[0] * 1e15
let array_code31_ff = array_ab[31] * 1e15
let bank_off_ab_ff = bank_off_ab * 1e15
let array_idle_ff = array_load * 1e15
let bank_idle_ff = bank_load * 1e15
let idle_ff = load * 1e15
* fixed part and bit steps per unit
let array_fixed_ff = array_ab[0] / 28 * 1e15
let bank_fixed_ff = bank_ab[0] / 29.5 * 1e15
echo "array_fixed_ff = $&array_fixed_ff"
echo "bank_fixed_ff = $&bank_fixed_ff"
let array_bit0_ff = (array_ab[1] - array_ab[0]) / 1 * 1e15
let bank_bit0_ff = (bank_ab[1] - bank_ab[0]) / 1 * 1e15
echo "array_bit0_ff = $&array_bit0_ff"
echo "bank_bit0_ff = $&bank_bit0_ff"
let array_bit1_ff = (array_ab[2] - array_ab[0]) / 2 * 1e15
let bank_bit1_ff = (bank_ab[2] - bank_ab[0]) / 2 * 1e15
echo "array_bit1_ff = $&array_bit1_ff"
echo "bank_bit1_ff = $&bank_bit1_ff"
let array_bit2_ff = (array_ab[4] - array_ab[0]) / 4 * 1e15
let bank_bit2_ff = (bank_ab[4] - bank_ab[0]) / 4 * 1e15
echo "array_bit2_ff = $&array_bit2_ff"
echo "bank_bit2_ff = $&bank_bit2_ff"
let array_bit3_ff = (array_ab[8] - array_ab[0]) / 8 * 1e15
let bank_bit3_ff = (bank_ab[8] - bank_ab[0]) / 8 * 1e15
echo "array_bit3_ff = $&array_bit3_ff"
echo "bank_bit3_ff = $&bank_bit3_ff"
let array_bit4_ff = (array_ab[16] - array_ab[0]) / 16 * 1e15
let bank_bit4_ff = (bank_ab[16] - bank_ab[0]) / 16 * 1e15
echo "array_bit4_ff = $&array_bit4_ff"
echo "bank_bit4_ff = $&bank_bit4_ff"
echo "array_unit_ff = $&array_unit_ff"
* fixed parts in fitted units, and the bank's three half units against the array
let array_fixed_units = array_ab[0] / array_unit
let bank_fixed_units = bank_ab[0] / bank_unit
let bank_halves_units = (bank_ab[0] - array_ab[0]) / array_unit
let bank_half_ff = (bank_ab[0] - array_ab[0]) / 3 * 1e15
let bank_half_units = bank_halves_units / 3
echo "array_fixed_units = $&array_fixed_units"
echo "bank_fixed_units = $&bank_fixed_units"
echo "bank_halves_units = $&bank_halves_units"
echo "bank_half_ff = $&bank_half_ff"
echo "bank_half_units = $&bank_half_units"
echo "bank_unit_ff = $&bank_unit_ff"
echo "array_code0_ff = $&array_code0_ff"
echo "array_code31_ff = $&array_code31_ff"
echo "array_error_lsb = $&array_error"
echo "bank_error_lsb = $&bank_error"
echo "error_lsb = $&error"
echo "bank_off_ab_ff = $&bank_off_ab_ff"
echo "array_idle_ff = $&array_idle_ff"
echo "bank_idle_ff = $&bank_idle_ff"
echo "idle_ff = $&idle_ff"
.endc
.end
