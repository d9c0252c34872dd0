opamp loops in the integrator
* MIM side lengths for 2 fF/um2: 29.07 um gives the nominal 1.69 pF
.param cside=29.07
.param lside=22.36

* supply, references, bias
vdd vdd 0 {vdd}
vcm vcm 0 0.75
iib ib 0 10u

* driven input, 10 kOhm per side
.param vincm=0.75
vsp srcp 0 {vincm}
vsn srcn 0 {vincm}
xr0p srcp inp 0 sky130_fd_pr__res_high_po w=1 l=29.6
xr0n srcn inn 0 sky130_fd_pr__res_high_po w=1 l=29.6

* integrating capacitors
xcfp netp inn sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xcfn netn inp sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* next stage, 1 pF and 10 kOhm per side
xclp netp 0 sky130_fd_pr__cap_mim_m3_1 w={lside} l={lside}
xcln netn 0 sky130_fd_pr__cap_mim_m3_1 w={lside} l={lside}
xrnp netp vcm 0 sky130_fd_pr__res_high_po w=1 l=29.6
xrnn netn vcm 0 sky130_fd_pr__res_high_po w=1 l=29.6

* probes, 0 V in series so every loop stays closed at DC, opamp side first
vpp outp netp dc 0 ac 0
vpn outn netn dc 0 ac 0
ipp 0 outp dc 0 ac 0
ipn 0 outn dc 0 ac 0
vp1 cm1o cm1g dc 0 ac 0
ip1 0 cm1o dc 0 ac 0
vp2 cm2o cm2g dc 0 ac 0
ip2 0 cm2o dc 0 ac 0

xdut inp inn outp outn vcm ib cm1o cm1g cm2o cm2g vdd vdd 0 opamp

.control
save all
op
let idd = -i(vdd)*1000
echo "idd_ma = $&idd"

* differential loop, voltage then current injection, half on each side
alter @vpp[acmag]=0.5
alter @vpn[acmag]=0.5
alter @vpn[acphase]=180
ac dec 40 1k 10G
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=0.5
alter @ipn[acmag]=0.5
alter @ipn[acphase]=180
ac dec 40 1k 10G
alter @ipp[acmag]=0
alter @ipn[acmag]=0

* first-stage common-mode loop
alter @vp1[acmag]=1
ac dec 40 1k 10G
alter @vp1[acmag]=0
alter @ip1[acmag]=1
ac dec 40 1k 10G
alter @ip1[acmag]=0

* output common-mode loop
alter @vp2[acmag]=1
ac dec 40 1k 10G
alter @vp2[acmag]=0
alter @ip2[acmag]=1
ac dec 40 1k 10G

* Tian loop gain of each break from its two runs
setplot ac6
let v1 = ac1.v(outp)-ac1.v(outn)
let i1 = ac1.i(vpp)-ac1.i(vpn)
let v2 = ac2.v(outp)-ac2.v(outn)
let i2 = ac2.i(vpp)-ac2.i(vpn)
let tl = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let v1 = ac3.v(cm1o)
let i1 = ac3.i(vp1)
let v2 = ac4.v(cm1o)
let i2 = ac4.i(vp1)
let tl1 = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let v1 = ac5.v(cm2o)
let i1 = ac5.i(vp2)
let v2 = v(cm2o)
let i2 = i(vp2)
let tl2 = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let a = (ac1.v(outp)-ac1.v(outn))/(ac1.v(inp)-ac1.v(inn))

* magnitude and continuous phase in degrees
let mag = db(tl)
let ph = 180/pi*cph(tl)
let mag1 = db(tl1)
let ph1 = 180/pi*cph(tl1)
let mag2 = db(tl2)
let ph2 = 180/pi*cph(tl2)
let maga = db(a)

* crossings, first fall through 0 dB
meas ac fc when mag=0 fall=1
meas ac phc find ph at=fc
meas ac fc1 when mag1=0 fall=1
meas ac phc1 find ph1 at=fc1
meas ac fc2 when mag2=0 fall=1
meas ac phc2 find ph2 at=fc2
meas ac gain find maga at=1e3
meas ac gain_loop find mag at=1e3

let pm = 180+phc
let pm1 = 180+phc1
let pm2 = 180+phc2

* fold each margin into -180 to 180 degrees
let pm = pm - 360*floor((pm+180)/360)
let pm1 = pm1 - 360*floor((pm1+180)/360)
let pm2 = pm2 - 360*floor((pm2+180)/360)
let fcl = fc/1e6
let fcm1 = fc1/1e6
let fcm2 = fc2/1e6
echo "pm_loop_deg = $&pm"
echo "pm_cm1_deg = $&pm1"
echo "pm_cm2_deg = $&pm2"
echo "pm_cm_deg = $&pm1"
echo "pm_cm_deg = $&pm2"
echo "gain_db = $&gain"
echo "fc_loop_mhz = $&fcl"
echo "fc_cm1_mhz = $&fcm1"
echo "fc_cm2_mhz = $&fcm2"
.endc
.end
