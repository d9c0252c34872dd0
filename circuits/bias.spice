* Bias mirror and trim reference

.subckt bias iref en half_bw trim_en vcm ib_int1 ib_int2 ib_int3 ib_sum ib_rep ib_cmp vrefp vrefn vdd vss

* Mirror devices: gm/ID 11 at L 2 (gmid table, tt: 1.8 uA/um), 6 x 1 um for 10 uA, so that a
* filter output can be built from two legs of 3 fingers and halved with the mode
* Cascodes: gm/ID 18 at L 0.5 (gmid table, tt: 1.7 uA/um), 6 x 1 um for 10 uA
* The 30 kOhm drop from iref to gate sets the cascode gates 0.3 V above the mirror
* gates, which leaves each mirror device about 0.3 V of Vds, over 2/(gm/ID).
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
XMC gate iref tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
XM tail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48

* mode logic
* en_n = not en
XEN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trim_n = nand(en, trim_en), trim_on = not trim_n
XTN1 trim_n trim_en trim_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN2 trim_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP1 trim_n trim_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 trim_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIN trim_on trim_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIP trim_on trim_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* full_on = nor(en_n, half_bw), full_n = not full_on
XFP1 full_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP2 full_on half_bw full_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN1 full_on en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN2 full_on half_bw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFIN full_n full_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFIP full_n full_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Power-down steers the reference current to vss, so the tester's source never forward-biases a
* junction into vdd. The mirror gate follows iref down through the 30 kOhm string.
XIOFF iref en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate each group at its cascode gates: pass iref while on, ground them otherwise.
XENPN iref en cascode_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPP iref en_n cascode_on vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENOFF cascode_on en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFUPN iref full_on cascode_full vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFUPP iref full_n cascode_full vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFUOFF cascode_full full_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRPN iref trim_on cascode_trim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRPP iref trim_n cascode_trim vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTROFF cascode_trim trim_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Filter outputs, two legs of 5 uA each: the first on with en, the second with en in the 10 MHz
* mode only, so half_bw halves the four filter opamps' bias
XC1A ib_int1 cascode_on tail1a vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM1A tail1a gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC1B ib_int1 cascode_full tail1b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM1B tail1b gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC2A ib_int2 cascode_on tail2a vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM2A tail2a gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC2B ib_int2 cascode_full tail2b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM2B tail2b gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC3A ib_int3 cascode_on tail3a vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM3A tail3a gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC3B ib_int3 cascode_full tail3b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM3B tail3b gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC4A ib_sum cascode_on tail4a vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM4A tail4a gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XC4B ib_sum cascode_full tail4b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XM4B tail4b gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* trim outputs, on with en and trim_en
XC5 ib_rep cascode_trim tail5 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
XM5 tail5 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
XC6 ib_cmp cascode_trim tail6 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
XM6 tail6 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48

* Hold every output line at vdd while its group is off. They are the opamps' and the
* comparator's pfet diode lines, about 4 pF each, and would otherwise decay through their own
* diodes and draw tens of uA for tens of us.
XPU1 ib_int1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPU2 ib_int2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPU3 ib_int3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPU4 ib_sum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPU5 ib_rep trim_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPU6 ib_cmp trim_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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

* string sink, 26 fingers of the unit
XC7 vrefn cascode_trim tail7 vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.5 nf=26 ad=7.54 as=7.54 pd=67.08 ps=67.08
XM7 tail7 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=2 nf=26 ad=7.54 as=7.54 pd=67.08 ps=67.08

* string source, a 10 uA leg into a pfet mirror of 3 to 13 fingers
* gm/ID 10 at L 1 (gmid table, tt: 0.85 uA/um), 12 um for 10 uA
XC8 source_gate cascode_trim tail8 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
XM8 tail8 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
XPD source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XPS vrefp source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=13 ad=15.08 as=15.08 pd=111.54 ps=111.54
XPOFF source_gate trim_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
