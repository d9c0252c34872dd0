* Bias mirror and trim reference

.subckt bias iref en trim_en vcm ib_int1 ib_int2 ib_int3 ib_sum ib_rep ib_cmp vrefp vrefn vdd vss

* Mirror devices: gm/ID 8 at L 2 (gmid table, tt: 3.5 uA/um), 3 x 1 um for 10 uA
* Cascodes: gm/ID 15 at L 0.5 (gmid table, tt: 3.3 uA/um), 3 x 1 um for 10 uA
* The 30 kOhm drop from iref to gate sets the cascode gates 0.3 V above the mirror
* gates, which leaves each mirror device about 0.3 V of Vds, just over 2/(gm/ID).
* Every finger of the mirror, cascode and string source arrays is drawn on a diffusion of its own,
* so the junctions below are those of separate fingers. Each of these three arrays ends in two
* dummy fingers at both sides, and the resistor row in two dummy segments at both ends, all tied to
* the guard ring's net (vss, or vdd for the pfets). LVS drops them, so they are not listed here.
XR1_1 iref xr1_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR1_2 xr1_1 xr1_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR1_3 xr1_2 xr1_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR1_4 xr1_3 r12 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR2_1 r12 xr2_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR2_2 xr2_1 xr2_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR2_3 xr2_2 xr2_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR2_4 xr2_3 r23 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR3_1 r23 xr3_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR3_2 xr3_1 xr3_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR3_3 xr3_2 xr3_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XR3_4 xr3_3 gate vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XMC gate iref tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM tail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* enable logic
XEN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN trim_n trim_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP trim_n trim_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Gate each group at its cascode gates: pass iref while enabled, ground them otherwise.
XENPN iref en cascode_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPP iref en_n cascode_on vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENOFF cascode_on en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRPN iref trim_en cascode_trim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRPP iref trim_n cascode_trim vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTROFF cascode_trim trim_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter outputs, on with en
XC1 ib_int1 cascode_on tail1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM1 tail1 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC2 ib_int2 cascode_on tail2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM2 tail2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC3 ib_int3 cascode_on tail3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM3 tail3 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC4 ib_sum cascode_on tail4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM4 tail4 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* trim outputs, on with trim_en
XC5 ib_rep cascode_trim tail5 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM5 tail5 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC6 ib_cmp cascode_trim tail6 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM6 tail6 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* Reference string. 13/3 x 10 uA through 5 kOhm per half gives 0.200 V per half with the
* replica's 59 kOhm on each end, and 4.6 kOhm seen from vrefp or vrefn.
XRP1_1 vrefp xrp1_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP1_2 xrp1_1 xrp1_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP1_3 xrp1_2 xrp1_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP1_4 xrp1_3 vcm vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP2_1 vrefp xrp2_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP2_2 xrp2_1 xrp2_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP2_3 xrp2_2 xrp2_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRP2_4 xrp2_3 vcm vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRN1_1 vcm xrn1_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRN1_2 xrn1_1 xrn1_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRN1_3 xrn1_2 xrn1_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRN1_4 xrn1_3 vrefn vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRN2_1 vcm xrn2_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRN2_2 xrn2_1 xrn2_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRN2_3 xrn2_2 xrn2_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRN2_4 xrn2_3 vrefn vss sky130_fd_pr__res_high_po w=1.41 l=9.65

* string sink, 13 fingers of the unit
XC7 vrefn cascode_trim tail7 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 nf=13 ad=3.77 as=3.77 pd=33.54 ps=33.54
XM7 tail7 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=2 nf=13 ad=3.77 as=3.77 pd=33.54 ps=33.54

* string source, a 10 uA leg into a pfet mirror of 3 to 13 fingers
* gm/ID 10 at L 1 (gmid table, tt: 0.85 uA/um), 12 um for 10 uA
XC8 source_gate cascode_trim tail8 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM8 tail8 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XPD source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XPS vrefp source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=13 ad=15.08 as=15.08 pd=111.54 ps=111.54
XPOFF source_gate trim_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
