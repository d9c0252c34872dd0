* Replica integrator
.subckt replica vrefp vrefn outp outn vcm ibias reset c0 c1 c2 c3 c4 vdd vss

* opamp, its inputs behind the storage capacitors
xrep gp gn outp outn vcm ibias rep_cm1 rep_cm1 rep_cm2 rep_cm2 vdd vdd vss opamp

* input resistor 5.889 R0 (23.556 segments), on vref in every phase
* No fixed units sit beside the arrays, so the replica keeps the array's whole span (59:28). The
* resistor centres the trip between the coldest and the hottest corner, and keeps each CI corner's
* trip off a code boundary: with 23.667 segments ff_hot's lay 0.06 of a code above the boundary of
* codes 24 and 25, and its mismatch samples split between the two (make trip, make mismatch).
* 0.47 % less moves the trips to 0.48 of a code above their boundary at tt, 0.77 at ss_cold and
* 0.31 at ff_hot, which leaves ss_cold and ff_hot about 0.6 to 0.7 % of the trip from a boundary.
xrrepp vrefp sp vss series22_2par7
xrrepn vrefn sn vss series22_2par7
xcap_p sn outp gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array
xcap_n sp outn gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array

* Input offset storage, 10 pF a side with the top plates on the gates. While the replica is held,
* the opamp follows its own outputs and each capacitor charges to the offset, so the summing nodes
* sit at the clamp's level once released and the integrated current carries no offset. The input
* and feedforward pairs put about 2.4 pF on each gate (2/3 W L Cox). With 5 pF the trip spread over
* the CI corners was 4.6 % against 4.1 % (trip bench).
xstore_p1 gp sp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xstore_p2 gp sp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xstore_n1 gn sn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xstore_n2 gn sn sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* array switch drivers
xdrive0 c0 vdd gate0 tie0 vdd vss switch_driver
xdrive1 c1 vdd gate1 tie1 vdd vss switch_driver
xdrive2 c2 vdd gate2 tie2 vdd vss switch_driver
xdrive3 c3 vdd gate3 tie3 vdd vss switch_driver
xdrive4 c4 vdd gate4 tie4 vdd vss switch_driver

* reset switch drivers
* Four times the minimum, because the low-threshold switches add about 0.3 pF of gate. Minimum
* drivers opened the switches about 0.1 ns later at ss, 1.7 V, -40 C.
xdrv1 reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2 reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv3 reset_on reset_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv4 reset_on reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower switches, each output onto the gate that it feeds back to
xswpn gn reset_on outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswpp gn reset_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswnn gp reset_on outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswnp gp reset_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Clamp across the summing nodes. The input resistors' 3.6 uA flows through it while the replica
* is held, and its drop is stored with the offset, so it is the low-threshold gate of 126 Ohm at
* ss, 1.7 V, -40 C (81 Ohm at tt): 0.45 mV, 0.11 % of the reference. One gate across the pair
* stores half the drop of two gates to vcm.
xclampn sp reset_on sn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xclampp sp reset_b sn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
cw_gp gp vss 15f
cw_gn gn vss 15f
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

* storage capacitors' bottom plates, met3 over 5000 um2 at about 0.035 fF/um2
cw_store_p sp vss 175f
cw_store_n sn vss 175f
.ends replica
