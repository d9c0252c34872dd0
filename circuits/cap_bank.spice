* Second MIM bank for the 5 MHz mode

.subckt cap_bank a b mode_gate mode_tie gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss

* Same units, count and bit switches as cap_array, so the two banks match at every code. The
* fixed units and the bank's own half unit sit behind a mode switch instead of on a.
* The half units are drawn 2.70 x 2.70 um, 42 % of the unit's plate. XCH's fringe and track add
* about 4.6 fF, which brings it to 0.50 units at every corner. XCH2 and XCH3 are bridged to their
* fixed neighbours with no track and read about 0.42 units each, so the three together read
* 1.34 units at tt, 1.36 at ss_cold and 1.33 at ff_hot (the bank less the array at code 0).
* Drawn dummies, which LVS drops as shorted: a ring of 36 units and 2 corner units of the
* 8 x 8 grid, all with both plates on vss. The half unit XCH takes the grid place that
* holds a spare in cap_array, next to bit 0 at the centre. XCH2 and XCH3 take the grid's
* bottom-left and top-right corners, which are spares in cap_array.

* fixed units and half units
XCF0 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF1 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF2 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF3 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF4 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF5 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF6 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF7 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF8 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF9 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF10 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF11 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF12 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF13 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF14 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF15 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF16 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF17 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF18 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF19 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF20 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF21 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF22 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF23 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF24 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF25 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF26 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCF27 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCH b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=2.70 l=2.70
* Two more half units bring the fixed part to 29.5 units. The idle bank's drawn load slows the
* opamps in the 10 MHz mode, so half_bw_ratio read high. A trial with about 0.95 unit here moved it
* from 0.5126, 0.5075 and 0.5043 to 0.5041, 0.5018 and 0.5001 at ss_cold, tt and ff_hot.
XCH2 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=2.70 l=2.70
XCH3 b bottom_mode sky130_fd_pr__cap_mim_m3_1 w=2.70 l=2.70
* 70 um, sized at the bits' 2.5 um per unit for 28.5 units; a on the outer stripes as drawn
XSM a mode_gate bottom_mode vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 nf=14 ad=11.6 as=10.15 pd=84.64 ps=74.06
XTM bottom_mode mode_tie b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bits, as in cap_array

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

.ends cap_bank
