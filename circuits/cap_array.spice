* Switched MIM trim array

.subckt cap_array a b d0 d1 d2 d3 d4 vdd vss

* Every unit is 4.41 x 4.41 um, 41.6 fF at tt (2 fF/um^2 on the drawn size plus 0.15 um).
* Top plates (c0) face b and bottom plates (c1) face a or the switch, and no unit ever
* changes size so that the bit ratios hold at every corner.

* fixed units
XCF0 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF1 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF2 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF3 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF4 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF5 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF6 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF7 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF8 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF9 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF10 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF11 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF12 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF13 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF14 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF15 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF16 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF17 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF18 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF19 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF20 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF21 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF22 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF23 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF24 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF25 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF26 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XCF27 b a sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41

* bit 0, 1 unit
XC0_0 b bottom0 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
* 2.5 um of switch per unit keeps R_on x C_bit at 78 ps at ss, -40 C, 1.7 V with
* both ends at 0.75 V (4 kOhm um at L 0.35, the shortest lvt). Bit 0 gets 3 um
* because its narrow channel is weaker than the scaling predicts.
XS0 a gate0 bottom0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Hold an open bit's bottom plates at vss so they never float. Tying them to a
* instead would leave the bit half on. The switch then sees Vgs = 0 with its
* source at vss, which keeps its leakage off the summing node low.
XP0 bottom0 select0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver, minimum inverters because the code is static
XDN0 select0_n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0 select0_n d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN0 gate0 select0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP0 gate0 select0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1, 2 units
XC1_0 b bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC1_1 b bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XS1 a gate1 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1 bottom1 select1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1 select1_n d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1 select1_n d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN1 gate1 select1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1 gate1 select1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2, 4 units
XC2_0 b bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC2_1 b bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC2_2 b bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC2_3 b bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XS2 a gate2 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP2 bottom2 select2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 select2_n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 select2_n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN2 gate2 select2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP2 gate2 select2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 3, 8 units
XC3_0 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC3_1 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC3_2 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC3_3 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC3_4 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC3_5 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC3_6 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC3_7 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XS3 a gate3 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XP3 bottom3 select3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN3 select3_n d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3 select3_n d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN3 gate3 select3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP3 gate3 select3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 4, 16 units
XC4_0 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_1 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_2 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_3 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_4 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_5 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_6 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_7 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_8 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_9 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_10 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_11 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_12 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_13 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_14 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XC4_15 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.41 l=4.41
XS4 a gate4 bottom4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XP4 bottom4 select4_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN4 select4_n d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP4 select4_n d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN4 gate4 select4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP4 gate4 select4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends cap_array
