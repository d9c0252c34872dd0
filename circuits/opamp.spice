* feedforward opamp
.subckt opamp inp inn outp outn vcm ibias cm1_out cm1_gate cm2_out cm2_gate full_bias vdd vss

* bias input
* gm/ID 14 at L 0.5 (gmid table, tt): 0.63 uA/um, vdsat 0.11 V, so 16 um per 10 uA unit
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* NMOS bias line
* 1 unit
XMPN nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* gm/ID 15 at L 1 (gmid table, tt): 1.6 uA/um, vdsat 0.11 V so the sinks fit under 0.2 V
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Tail-voltage reference, one unit into 20 kOhm at full bias. At half bias the lower 20 kOhm
* joins, so the reference stays at 0.2 V.
* 1 unit
XMPR vref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRREF1_1 vref xrref1_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF1_2 xrref1_1 xrref1_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF1_3 xrref1_2 xrref1_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF1_4 xrref1_3 rref vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF2_1 rref xrref2_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF2_2 xrref2_1 xrref2_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF2_3 xrref2_2 xrref2_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF2_4 xrref2_3 rref_half vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF3_1 rref_half xrref3_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF3_2 xrref3_1 xrref3_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF3_3 xrref3_2 xrref3_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF3_4 xrref3_3 rref_low vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF4_1 rref_low xrref4_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF4_2 xrref4_1 xrref4_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF4_3 xrref4_2 xrref4_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRREF4_4 xrref4_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.65
* About 200 Ohm at ss, 1.7 V, -40 C, 1 % of the reference. Two fingers as drawn, their diffusions
* 0.4 um long because the layout stretches the finger pitch to fit a gate contact at both ends.
XMRS rref_half full_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.4 as=0.8 pd=2.8 ps=5.6

* first stage
* 12 units, 120 uA
XMT1 tail1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5
* gm/ID 17 at L 0.5 (gmid table, tt): 0.12 uA/um at 57 uA, gm 0.97 mS. The area (240 um2) is
* for matching, 1.0 mV sigma across the pair from the kit's 10.9 mV um for this device.
XM1A mid_n inp tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=32 ad=69.6 as=73.95 pd=489.3 ps=519.9
XM1B mid_p inn tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=32 ad=69.6 as=73.95 pd=489.3 ps=519.9
* fixed load, 7 uA from the bias line at L 2, well under the bleed below at every corner
XML1A mid_n nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XML1B mid_p nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
* controlled load, 72 uA at gm/ID 11; L 3 and 288 um2 keep its share of the offset near 0.4 mV
XMC1A mid_n cm1_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=3 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
XMC1B mid_p cm1_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=3 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
* Source 22 uA into each first-stage output, three times what the fixed load sinks. With the input
* pair cut off by a high input common mode, the outputs then rise and turn the second-stage pair
* on, where the fixed load alone would hold them at ground and lock the opamp with its outputs high.
XMBL1A mid_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
XMBL1B mid_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2

* first-stage common-mode sense
* followers at gm/ID 18 (L 0.35, 2.4 uA/um), so their outputs sit within 30 mV of the
* second-stage tail node at every corner
XMFA sense_n mid_n vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMFB sense_p mid_p vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* 1 unit of the bias line each
XMSA sense_n nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMSB sense_p nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XRS1A_1 sense_n xrs1a_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS1A_2 xrs1a_1 xrs1a_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS1A_3 xrs1a_2 xrs1a_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS1A_4 xrs1a_3 sense1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS1B_1 sense_p xrs1b_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS1B_2 xrs1b_1 xrs1b_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS1B_3 xrs1b_2 xrs1b_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS1B_4 xrs1b_3 sense1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65

* first-stage error amplifier, mirror load
* 1 unit
XMT3 tail3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* gm/ID 15 at L 0.5 (gmid table, tt): 0.28 uA/um at 5 uA, low gm keeps the slow-path zero below crossover
XME1A mirror1 sense1 tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XME1B cm1_out vref tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMD1A mirror1 mirror1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMD1B cm1_out mirror1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* fast path, 540 fF per side against the controlled loads' large gates
XCC1A mid_n cm1_out sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
XCC1B mid_p cm1_out sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4

* second stage
* 60 units, 600 uA, vdsat 0.11 V under the 0.16 V left at ss and 0.8 V input
XMT2 tail_ff ibias vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=60 ad=139.2 as=143.8 pd=977.4 ps=1010
* feedforward pair in its own well, gm/ID 12 at L 0.5 (gmid table, tt): 0.81 uA/um, gm 3.6 mS
* L 0.5 rather than 0.35 raises |Vth| at ff_hot from 0.12 to 0.21 V. The pair's drains swing above
* its gates' common mode by up to |Vth| before it leaves saturation, and 0.12 V was less than the
* two-tone peak.
XMFFA outn inp tail_ff tail_ff sky130_fd_pr__pfet_01v8_lvt w=384 l=0.5 nf=32 ad=55.68 as=59.16 pd=393.3 ps=417.9
XMFFB outp inn tail_ff tail_ff sky130_fd_pr__pfet_01v8_lvt w=384 l=0.5 nf=32 ad=55.68 as=59.16 pd=393.3 ps=417.9
* gm/ID 18 at L 0.7 (gmid table, tt): 1.1 uA/um, gm 5.2 mS. Its 174 um2 of gate hold the
* slow path's doublet well under the 180 MHz crossover, which is where the loop margin comes from.
XM2A outp mid_n tail_n vss sky130_fd_pr__nfet_01v8_lvt w=248 l=0.7 nf=16 ad=35.96 as=40.45 pd=252.6 ps=284.2
XM2B outn mid_p tail_n vss sky130_fd_pr__nfet_01v8_lvt w=248 l=0.7 nf=16 ad=35.96 as=40.45 pd=252.6 ps=284.2
* controlled tail, gm/ID 16 at L 0.5 (gmid table, tt): 2.5 uA/um, vdsat 0.1 V
XMT4 tail_n cm2_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=32 ad=34.8 as=36.97 pd=249.3 ps=264.9

* output common-mode sense, 40 kOhm per side
XRS2A_1 outp xrs2a_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2A_2 xrs2a_1 xrs2a_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2A_3 xrs2a_2 xrs2a_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2A_4 xrs2a_3 sa1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2B_1 sa1 xrs2b_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2B_2 xrs2b_1 xrs2b_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2B_3 xrs2b_2 xrs2b_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2B_4 xrs2b_3 sa2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2C_1 sa2 xrs2c_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2C_2 xrs2c_1 xrs2c_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2C_3 xrs2c_2 xrs2c_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2C_4 xrs2c_3 sa3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2D_1 sa3 xrs2d_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2D_2 xrs2d_1 xrs2d_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2D_3 xrs2d_2 xrs2d_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2D_4 xrs2d_3 sense2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2E_1 outn xrs2e_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2E_2 xrs2e_1 xrs2e_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2E_3 xrs2e_2 xrs2e_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2E_4 xrs2e_3 sb1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2F_1 sb1 xrs2f_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2F_2 xrs2f_1 xrs2f_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2F_3 xrs2f_2 xrs2f_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2F_4 xrs2f_3 sb2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2G_1 sb2 xrs2g_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2G_2 xrs2g_1 xrs2g_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2G_3 xrs2g_2 xrs2g_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2G_4 xrs2g_3 sb3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2H_1 sb3 xrs2h_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2H_2 xrs2h_1 xrs2h_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2H_3 xrs2h_2 xrs2h_3 vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRS2H_4 xrs2h_3 sense2 vss sky130_fd_pr__res_high_po w=1.41 l=9.65

* output error amplifier, mirror load
* 2 units
XMT5 tail5 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* own well, gm/ID 15 at L 0.5 (gmid table, tt): 0.28 uA/um at 10 uA
XME2A mirror2 sense2 tail5 tail5 sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XME2B cm2_out vcm tail5 tail5 sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* tail density, 1/60 of the controlled tail
XMD2A mirror2 mirror2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMD2B cm2_out mirror2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* fast path, 250 fF per side for margin with SUM's heavier load
XCC2A outp cm2_out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCC2B outn cm2_out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends
