* Replica integrator
.subckt replica vrefp vrefn outp outn vcm ibias reset c0 c1 c2 c3 c4 vdd vss

* input resistor 5.75 R0 (23 segments), on vref in every phase
* An exact match of the 100 ns window to the biquad's f0 needs 5.875 R0. With that value the trimmed
* filter came out 2 % above 10 MHz at tt (trim bench, schematic), so the resistor is half a segment
* shorter, which absorbs that typical error in the searched code.
xrep sp sn outp outn vcm ibias rep_cm1 rep_cm1 rep_cm2 rep_cm2 vdd vss opamp
Xrrepp_1 vrefp rrepp_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_2 rrepp_1 rrepp_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_3 rrepp_2 rrepp_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_4 rrepp_3 rrepp_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_5 rrepp_4 rrepp_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_6 rrepp_5 rrepp_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_7 rrepp_6 rrepp_7 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_8 rrepp_7 rrepp_8 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_9 rrepp_8 rrepp_9 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_10 rrepp_9 rrepp_10 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_11 rrepp_10 rrepp_11 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_12 rrepp_11 rrepp_12 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_13 rrepp_12 rrepp_13 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_14 rrepp_13 rrepp_14 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_15 rrepp_14 rrepp_15 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_16 rrepp_15 rrepp_16 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_17 rrepp_16 rrepp_17 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_18 rrepp_17 rrepp_18 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_19 rrepp_18 rrepp_19 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_20 rrepp_19 rrepp_20 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_21 rrepp_20 rrepp_21 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_22 rrepp_21 rrepp_22 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepp_23 rrepp_22 sp vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_1 vrefn rrepn_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_2 rrepn_1 rrepn_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_3 rrepn_2 rrepn_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_4 rrepn_3 rrepn_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_5 rrepn_4 rrepn_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_6 rrepn_5 rrepn_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_7 rrepn_6 rrepn_7 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_8 rrepn_7 rrepn_8 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_9 rrepn_8 rrepn_9 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_10 rrepn_9 rrepn_10 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_11 rrepn_10 rrepn_11 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_12 rrepn_11 rrepn_12 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_13 rrepn_12 rrepn_13 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_14 rrepn_13 rrepn_14 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_15 rrepn_14 rrepn_15 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_16 rrepn_15 rrepn_16 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_17 rrepn_16 rrepn_17 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_18 rrepn_17 rrepn_18 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_19 rrepn_18 rrepn_19 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_20 rrepn_19 rrepn_20 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_21 rrepn_20 rrepn_21 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_22 rrepn_21 rrepn_22 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrrepn_23 rrepn_22 sn vss sky130_fd_pr__res_high_po w=1 l=6.53
xcap_p sn outp c0 c1 c2 c3 c4 vdd vss cap_array
xcap_n sp outn c0 c1 c2 c3 c4 vdd vss cap_array

* reset switch drivers
xdrv1 reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2 reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv3 reset_on reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv4 reset_on reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches across the arrays
* Each transmission gate is about 100 Ohm at tt; the 3.4 uA from the input resistor leaves 0.34 mV,
* 0.1 % of vref.
xswpn sn reset_on outp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswpp sn reset_b outp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswnn sp reset_on outn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswnp sp reset_b outn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Hold both outputs at vcm during reset as well. A follower whose inputs follow its outputs can
* otherwise power up locked, with the outputs high and the input pair cut off. The closed loop
* sets the differential output, so these switches carry only the offset current.
xsvpn vcm reset_on outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsvpp vcm reset_b outp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsvnn vcm reset_on outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsvnp vcm reset_b outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw_sp sp vss 15f
cw_sn sn vss 15f
cw_outp outp vss 30f
cw_outn outn vss 30f
.ends replica
