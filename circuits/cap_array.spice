* Switched MIM trim array

.subckt cap_array a b gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss

* Every unit is drawn 4.24 x 4.24 um, cut so that the extracted unit with its fringe and wiring
* is the 41.6 fF that the filter was designed with. The array bench (benches/cap_array.sp) fits
* the extracted unit at 41.56 fF at tt, 47.87 fF at ss_cold and 35.85 fF at ff_hot.
* Top plates (c0) face b and bottom plates (c1) face a or the switch, and no unit ever
* changes size so that the bit ratios hold at every corner.
* Drawn dummies, which LVS drops as shorted: a ring of 36 units and the 4 corner units of the
* 8 x 8 grid with both plates on vss, and a spare unit at the bank's half-unit place with both
* plates on b.

* fixed units
XCF0 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF1 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF2 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF3 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF4 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF5 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF6 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF7 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF8 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF9 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF10 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF11 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF12 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF13 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF14 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF15 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF16 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF17 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF18 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF19 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF20 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF21 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF22 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF23 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF24 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF25 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF26 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF27 b a sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24

* Bit switches carry 2.5 um per unit, which keeps R_on x C_bit at 78 ps at ss, -40 C, 1.7 V
* with both ends at 0.75 V (4 kOhm um at L 0.35, the shortest lvt). Bit 0 gets 3 um because its
* narrow channel is weaker than the scaling predicts.
* An open bit's bottom plates are tied to b, the node its top plates face, so an idle unit holds
* no charge and loads b with junctions only. The tie carries only junction charge, so it is
* minimum size; switch_driver never has it on together with the bit switch.
* As drawn, a takes the outer stripes of every multi-finger switch, so the bottom plates that an
* idle bit ties to b carry the smaller junction.

* bit 0, 1 unit
XC0_0 b bottom0 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XS0 a gate0 bottom0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT0 bottom0 tie0 b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
XC1_0 b bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC1_1 b bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XS1 a gate1 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT1 bottom1 tie1 b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
XC2_0 b bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC2_1 b bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC2_2 b bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC2_3 b bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XS2 a gate2 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XT2 bottom2 tie2 b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
XC3_0 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC3_1 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC3_2 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC3_3 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC3_4 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC3_5 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC3_6 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC3_7 b bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XS3 a gate3 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=4 ad=4.35 as=2.9 pd=31.74 ps=21.16
XT3 bottom3 tie3 b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 units
XC4_0 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_1 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_2 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_3 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_4 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_5 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_6 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_7 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_8 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_9 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_10 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_11 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_12 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_13 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_14 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XC4_15 b bottom4 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XS4 a gate4 bottom4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32
XT4 bottom4 tie4 b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cap_array
