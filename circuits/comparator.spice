* Auto-zeroed trim comparator

.subckt comparator inp inn refp refn az strobe out ibias vdd vss

* Drawn as separate fingers, each with a diffusion of its own, so every finger's drain and source
* carry the full junction (0.29 um long beside gates of 0.35 um or more, 0.31 um beside 0.15 um).
* Dummy fingers have gate and diffusions on their ring's supply, so LVS leaves them out:
*   two at each end: stage 1 and 2 pairs, az switches, tails, bias sources, latch inputs,
*     latch nfets, latch pfets, latch resets
*   one at each end: plate switches (native and pfet), latch tail, output latch, delay chain
*   one more on the centre line: stage 2 pair, az switches, latch nfets, latch pfets, latch resets
*     and output latch, whose 0.15 um gates are contacted alternately top and bottom
*   one before and two after: phase logic nfets and pfets, strobe buffer nfets and pfets
*   three between and around XRP1 and XRP2
* The load resistors have one dummy segment at each end.

* bias, 10 uA in the diode and 40 uA per tail
* pfet gm/ID 10 at L 1 (gmid table, tt: 0.85 uA/um), 12 um for 10 uA
XPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XPM nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
* nfet gm/ID 10 at L 1 (gmid table, tt: 4.7 uA/um), 2 um for 10 uA
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* tails, 8 fingers of the diode's 1 um unit for 40 uA
XNT1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
XNT2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64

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
* ref_n = nand(az4, az6), minimum gates
XRN1 ref_n az4 ref_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XRN2 ref_mid az6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XRP1 ref_n az4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XRP2 ref_n az6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
* ref_on, minimum inverter, off 0.1 ns or more before sample turns the native switches on
XRIN ref_on ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XRIP ref_on ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 as=0.2604 pd=2.3 ps=2.3
* sample = nor(az4, az6), pfets twice the width for the stack
XSP1 sample_mid az4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 as=0.2604 pd=2.3 ps=2.3
XSP2 sample az6 sample_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 as=0.2604 pd=2.3 ps=2.3
XSN1 sample az4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XSN2 sample az6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
* sample_n, minimum inverter
XSIN sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XSIP sample_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 as=0.2604 pd=2.3 ps=2.3

* Outer plate switches. The native nfets carry the plates at about 0.6 kOhm (2.4 kOhm um)
* from 0.55 to 0.95 V at every corner. At 0.95 V, ss, 1.7 V and -40 C a 1.8 V nfet is
* 0.25 MOhm um (lvt) or 3.7 MOhm um, which left the plates up to 3.7 ns behind the ramp.
* The lvt pfets, 21 kOhm um there, only help near the top of the range.
XTRPN refp ref_on outer_p vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XTRPP refp ref_n outer_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSPN inp sample outer_p vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XTSPP inp sample_n outer_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRNN refn ref_on outer_n vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XTRNP refn ref_n outer_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSNN inn sample outer_n vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XTSNP inn sample_n outer_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input capacitors, 249 fF, top plates on the gates
XCIP in1_p outer_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCIN in1_n outer_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* stage 1: nfet gm/ID 15 at L 0.35 (gmid table, tt: 4.7 uA/um), 4 um for 20 uA
* and 27 kOhm loads, gain about 7 and 0.2 ns behind the ramp. The plus input pulls out1_n down.
* Four 1 um fingers a side, not two of 2 um, so that the pair is common centroid (ABBA BAAB).
XA1P out1_n in1_p tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XA1N out1_p in1_n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XR1P vdd out1_n vss sky130_fd_pr__res_high_po w=0.35 l=25.9
XR1N vdd out1_p vss sky130_fd_pr__res_high_po w=0.35 l=25.9
* Auto-zero, each input onto its own drain, minimum standard-threshold pfets. Lvt switches
* (|Vth| 0.12 V at ff_hot) leaked the stored offset while the inputs swung near the supply.
XZ1P in1_p az1_n out1_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XZ1N in1_n az1_n out1_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46

* coupling capacitors, 149 fF, hold stage 1's output offset
XC2P in2_p out1_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2N in2_n out1_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* stage 2: nfet gm/ID 13 at L 0.15 (gmid table, tt: 10.8 uA/um), 2 um for 20 uA, whose
* small gates keep stage 1 fast, and 21 kOhm loads, gain about 4 and 0.15 ns behind the
* ramp. The plus input pulls out2_n down.
XA2P out2_n in2_p tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.62 as=0.62 pd=5.24 ps=5.24
XA2N out2_p in2_n tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.62 as=0.62 pd=5.24 ps=5.24
XR2P vdd out2_n vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XR2N vdd out2_p vss sky130_fd_pr__res_high_po w=0.35 l=20.5
* auto-zero, as stage 1
XZ2P in2_p az3_n out2_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XZ2N in2_n az3_n out2_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46

* strobe buffer, four times the minimum for the latch's wider reset gates, drawn in fingers of
* the logic rows (0.42 um nfets, 0.84 um pfets)
XK1N strobe_n strobe vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.5208 as=0.5208 pd=5.84 ps=5.84
XK1P strobe_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=1.042 as=1.042 pd=9.2 ps=9.2
XK2N clock strobe_n vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=1.042 as=1.042 pd=11.68 ps=11.68
XK2P clock strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=2.083 as=2.083 pd=18.4 ps=18.4

* Regenerative latch, reset high while strobe is low. The output latch loads set_n or reset_n
* by about 0.5 fF more on the side of its last decision, and a minimum latch at full tail
* current repeated that decision for 12 mV or more at out2. The tail is long, so that the
* input pair integrates in weak inversion first, and the cross-coupled pairs are 16 times
* the minimum. That leaves about 2 mV at out2, 0.07 mV at the input.
* Tail, 1.68/0.5. Its slow start moves the decision about 0.35 ns past the strobe, which
* cancels most of the preamp's 0.3 ns lag on the ramp.
XLT latch_tail clock vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
* input pair, 8/0.35, since narrower pairs let the latch repeat its decision for more
XLIP node_p out2_p latch_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XLIN node_n out2_n latch_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* cross-coupled pairs, 16 times the minimum against the output latch's load
XLNP set_n reset_n node_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.96 as=4.96 pd=36.96 ps=36.96
XLNN reset_n set_n node_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.96 as=4.96 pd=36.96 ps=36.96
XLPP set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.96 as=4.96 pd=36.96 ps=36.96
XLPN reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.96 as=4.96 pd=36.96 ps=36.96
* reset of set_n and reset_n, 2 um to recharge the wider pairs about 1 ns after the strobe
XLRA set_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.62 as=0.62 pd=4.62 ps=4.62
XLRB reset_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.62 as=0.62 pd=4.62 ps=4.62
* reset of node_p and node_n, twice the minimum for the input pair's drains
XLRC node_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 as=0.2604 pd=2.3 ps=2.3
XLRD node_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 as=0.2604 pd=2.3 ps=2.3

* output latch, holds the decision while the latch resets; minimum devices keep its load
* on set_n and reset_n small
XQN1 q set_n q_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XQN2 q_mid q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XQP1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XQP2 q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XQN3 q_n reset_n qb_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XQN4 qb_mid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XQP3 q_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XQP4 q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
* output inverter, twice the minimum for the flip-flop's input and wire, two fingers each
XON out q_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2604 as=0.2604 pd=2.92 ps=2.92
XOP out q_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.5208 as=0.5208 pd=4.6 ps=4.6

.ends comparator
