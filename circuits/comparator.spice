* Auto-zeroed trim comparator

.subckt comparator inp inn refp refn az strobe out ibias vdd vss

* bias, 10 uA in the diode and 20 uA per tail
* pfet gm/ID 10 at L 1 (gmid table, tt: 0.85 uA/um), 12 um for 10 uA
XPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPM nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* nfet gm/ID 10 at L 1 (gmid table, tt: 4.7 uA/um), 2 um for 10 uA
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNT1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XNT2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* az delay chain, long inverters for about 0.3 ns a tap
XD1N az1_n az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P az1_n az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2N az2 az1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P az2 az1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3N az3_n az2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P az3_n az2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4N az4 az3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P az4 az3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD5N az5_n az4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5P az5_n az4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD6N az6 az5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6P az6 az5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Release stage 1, then stage 2, then move the outer plates, so that each
* stage's switch charge is stored by the next. The plates break before make.
* ref_n = nand(az4, az6)
XRN1 ref_n az4 ref_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2 ref_mid az6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP1 ref_n az4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP2 ref_n az6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRIN ref_on ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRIP ref_on ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sample = nor(az4, az6)
XSP1 sample_mid az4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2 sample az6 sample_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN1 sample az4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 sample az6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIN sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP sample_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outer plate switches
XTRPN refp ref_on outer_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRPP refp ref_n outer_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSPN inp sample outer_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTSPP inp sample_n outer_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRNN refn ref_on outer_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRNP refn ref_n outer_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSNN inn sample outer_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTSNP inn sample_n outer_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input capacitors, 249 fF, top plates on the gates
XCIP in1_p outer_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCIN in1_n outer_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* stage 1: nfet gm/ID 18 at L 0.35 (gmid table, tt: 2.5 uA/um), 4 um for 10 uA
* and 50 kOhm loads, gain about 8. The plus input pulls out1_n down.
XA1P out1_n in1_p tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XA1N out1_p in1_n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XR1P vdd out1_n vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XR1N vdd out1_p vss sky130_fd_pr__res_high_po w=0.35 l=49.2
* auto-zero, each input onto its own drain
XZ1P in1_p az1_n out1_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZ1N in1_n az1_n out1_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coupling capacitors, 149 fF, hold stage 1's output offset
XC2P in2_p out1_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2N in2_n out1_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* stage 2: nfet gm/ID 18 at L 0.35 (gmid table, tt: 2.5 uA/um), 4 um for 10 uA
* and 50 kOhm loads, gain about 8. The plus input pulls out2_n down.
XA2P out2_n in2_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XA2N out2_p in2_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XR2P vdd out2_n vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XR2N vdd out2_p vss sky130_fd_pr__res_high_po w=0.35 l=49.2
* auto-zero, each input onto its own drain
XZ2P in2_p az3_n out2_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZ2N in2_n az3_n out2_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobe buffer
XK1N strobe_n strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1P strobe_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2N clock strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2P clock strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* regenerative latch, reset high while strobe is low
XLT latch_tail clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIP node_p out2_p latch_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIN node_n out2_n latch_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNP set_n reset_n node_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN reset_n set_n node_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPN reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLRA set_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLRB reset_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLRC node_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLRD node_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch, holds the decision while the latch resets
XQN1 q set_n q_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN2 q_mid q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP2 q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN3 q_n reset_n qb_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN4 qb_mid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP3 q_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP4 q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON out q_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP out q_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends comparator
