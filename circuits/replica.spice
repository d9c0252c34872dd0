* Replica integrator
.subckt replica vrefp vrefn outp outn vcm ibias reset c0 c1 c2 c3 c4 vdd vss

* input resistor 5.625 R0, on vref in every phase
xrep sp sn outp outn vcm ibias rep_cm1 rep_cm1 rep_cm2 rep_cm2 vdd vss opamp
xrrepp vrefp sp vss series22_parallel2
xrrepn vrefn sn vss series22_parallel2
xcap_p sn outp gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array

* 2.5 fixed units beside each array
* The filter's lead capacitors cancel too much phase at ss_cold and too little at ff_hot, and the
* CI corners pair ss_cold with the low codes, so with 5.96875 R0 and no extra units the trip read
* 9.85, 10.00 and 10.17 MHz at ss_cold (code 2), tt and ff_hot (code 23). These units make the
* replica's trip fall with the code by as much, and give 10.05, 10.02 and 10.03 MHz (trip bench).
* Within one transistor corner the trip then rises with the code instead (scaling bench).
xfix_p1 sn outp sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
xfix_p2 sn outp sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
xfix_p3 sn outp sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xfix_n1 sp outn sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
xfix_n2 sp outn sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
xfix_n3 sp outn sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xcap_n sp outn gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array

* array switch drivers
xdrive0 c0 vdd gate0 tie0 vdd vss switch_driver
xdrive1 c1 vdd gate1 tie1 vdd vss switch_driver
xdrive2 c2 vdd gate2 tie2 vdd vss switch_driver
xdrive3 c3 vdd gate3 tie3 vdd vss switch_driver
xdrive4 c4 vdd gate4 tie4 vdd vss switch_driver

* reset switch drivers
* Four times the minimum, because the low-threshold switches add about 0.2 pF of gate. Minimum
* drivers opened the switches about 0.1 ns later at ss, 1.7 V, -40 C.
xdrv1 reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2 reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv3 reset_on reset_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv4 reset_on reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switches across the arrays
* The input resistor's 3.4 uA flows through these gates while the replica is held, so the array
* starts each window charged to 2 x 3.4 uA x R_on. Low-threshold devices keep that under 1 mV at
* every corner (trip bench, release_mv), where the standard gates left 5 mV at ss, 1.7 V, -40 C.
* With both ends at 0.75 V the gate is 126 Ohm at ss, 1.7 V, -40 C and 81 Ohm at tt (standard
* devices 10/0.15 and 20/0.15: 733 and 247 Ohm, DC operating point).
xswpn sn reset_on outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswpp sn reset_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswnn sp reset_on outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswnp sp reset_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Hold both outputs at vcm during reset as well. A follower whose inputs follow its outputs can
* otherwise power up locked, with the outputs high and the input pair cut off. The closed loop
* sets the differential output, so these switches carry only the offset current.
xsvpn vcm reset_on outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsvpp vcm reset_b outp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsvnn vcm reset_on outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsvnp vcm reset_b outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads of the routing between blocks, which is not drawn yet; the drawn cells'
* own wiring is in their extracted netlists
cw_sp sp vss 15f
cw_sn sn vss 15f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_gate0 gate0 vss 30f
cw_gate1 gate1 vss 30f
cw_gate2 gate2 vss 30f
cw_gate3 gate3 vss 30f
cw_gate4 gate4 vss 30f
cw_tie0 tie0 vss 30f
cw_tie1 tie1 vss 30f
cw_tie2 tie2 vss 30f
cw_tie3 tie3 vss 30f
cw_tie4 tie4 vss 30f
.ends replica
