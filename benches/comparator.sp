comparator flip point and decision delay

* supply and references
vdd vdd 0 {vdd}
vrefp refp_source 0 0.95
vrefn refn_source 0 0.55
rrefp refp_source refp 4.6k
rrefn refn_source refn 4.6k
ibias ibias 0 10u

* 20 MHz phases, 400 ns a decision: az falls at 275 ns, strobe high 300 to 350 ns
vaz az_source 0 pulse({vdd} 0 275n 1n 1n 74n 400n)
vstrobe strobe_source 0 pulse(0 {vdd} 300n 1n 1n 49n 400n)
raz az_source az 1k
rstrobe strobe_source strobe 1k

* Replica outputs. Each decision resets to 0 V, ramps to 0.4 V plus a residue by
* 270 ns and holds. Residues in mV: -5 -2 -1 -0.5 -0.25 0.25 0.5 1 2 5, then
* -0.25 again for a falling decision.
vinp inp_source 0 pwl(
+ 0n 0.750000 200n 0.750000 270n 0.947500 400n 0.947500 420n 0.750000 600n 0.750000
+ 670n 0.949000 800n 0.949000 820n 0.750000 1000n 0.750000 1070n 0.949500 1200n 0.949500
+ 1220n 0.750000 1400n 0.750000 1470n 0.949750 1600n 0.949750 1620n 0.750000 1800n 0.750000
+ 1870n 0.949875 2000n 0.949875 2020n 0.750000 2200n 0.750000 2270n 0.950125 2400n 0.950125
+ 2420n 0.750000 2600n 0.750000 2670n 0.950250 2800n 0.950250 2820n 0.750000 3000n 0.750000
+ 3070n 0.950500 3200n 0.950500 3220n 0.750000 3400n 0.750000 3470n 0.951000 3600n 0.951000
+ 3620n 0.750000 3800n 0.750000 3870n 0.952500 4000n 0.952500 4020n 0.750000 4200n 0.750000
+ 4270n 0.949875 4400n 0.949875)
vinn inn_source 0 pwl(
+ 0n 0.750000 200n 0.750000 270n 0.552500 400n 0.552500 420n 0.750000 600n 0.750000
+ 670n 0.551000 800n 0.551000 820n 0.750000 1000n 0.750000 1070n 0.550500 1200n 0.550500
+ 1220n 0.750000 1400n 0.750000 1470n 0.550250 1600n 0.550250 1620n 0.750000 1800n 0.750000
+ 1870n 0.550125 2000n 0.550125 2020n 0.750000 2200n 0.750000 2270n 0.549875 2400n 0.549875
+ 2420n 0.750000 2600n 0.750000 2670n 0.549750 2800n 0.549750 2820n 0.750000 3000n 0.750000
+ 3070n 0.549500 3200n 0.549500 3220n 0.750000 3400n 0.750000 3470n 0.549000 3600n 0.549000
+ 3620n 0.750000 3800n 0.750000 3870n 0.547500 4000n 0.547500 4020n 0.750000 4200n 0.750000
+ 4270n 0.550125 4400n 0.550125)
rinp inp_source inp 200
rinn inn_source inn 200

* one flip-flop input and its wire
xcomparator inp inn refp refn az strobe out ibias vdd 0 comparator
cload out 0 10f

.control
set noaskquit
save v(out) v(strobe) v(vdd)
tran 0.05n 4400n
let half = v(vdd)[0]/2
set half = "$&half"

* read each decision 40 ns after its strobe
let flip = 10
let steps = 0
let first_high = -1
let previous = 0
let previous_residue = 0
let k = 0
foreach residue -5 -2 -1 -0.5 -0.25 0.25 0.5 1 2 5
  let sample_time = 340n + k*400n
  set sample_time = "$&sample_time"
  meas tran level find v(out) at=$sample_time
  let high = level gt half
  let residue_mv = $residue
  if k gt 0
    if high ne previous
      let steps = steps + 1
      let first_high = k
      let flip = (residue_mv + previous_residue)/2
    end
  end
  if k = 0
    if high = 1
      let flip = -10
    end
  end
  let previous = high
  let previous_residue = residue_mv
  let k = k + 1
end

* the sweep must flip once, from low to high
if steps gt 1
  let flip = 10
end
if steps = 1
  if previous = 0
    let flip = 10
  end
end
echo "flip_mv = $&flip"

* delay of the first high decision and of the last, falling one
let strobe_rise = 300n + first_high*400n
if first_high lt 0
  let strobe_rise = 300n
end
set strobe_rise = "$&strobe_rise"
meas tran delay_rise trig v(strobe) val=$half rise=1 td=$strobe_rise targ v(out) val=$half rise=1 td=$strobe_rise
meas tran delay_fall trig v(strobe) val=$half rise=1 td=4299n targ v(out) val=$half fall=1 td=4299n
let delay = max(delay_rise, delay_fall)*1e9
echo "delay_ns = $&delay"
.endc
.end
