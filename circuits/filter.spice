* Elliptic filter core
.subckt filter inp inn outp outn vcm ib1 ib2 ib3 ib4 c0 c1 c2 c3 c4 half_bw en vdd vss

* Every resistor is built from one 2.36 kOhm unit segment, so ratios hold at every corner.
* R0 is four segments.

* array switch drivers
* The first bank follows the code; the second follows the code and half_bw, and its fixed units
* join on half_bw alone.
xdrive0 c0 vdd gate0 tie0 vdd vss switch_driver
xdrive1 c1 vdd gate1 tie1 vdd vss switch_driver
xdrive2 c2 vdd gate2 tie2 vdd vss switch_driver
xdrive3 c3 vdd gate3 tie3 vdd vss switch_driver
xdrive4 c4 vdd gate4 tie4 vdd vss switch_driver
xbank_drive0 c0 half_bw bank_gate0 bank_tie0 vdd vss switch_driver
xbank_drive1 c1 half_bw bank_gate1 bank_tie1 vdd vss switch_driver
xbank_drive2 c2 half_bw bank_gate2 bank_tie2 vdd vss switch_driver
xbank_drive3 c3 half_bw bank_gate3 bank_tie3 vdd vss switch_driver
xbank_drive4 c4 half_bw bank_gate4 bank_tie4 vdd vss switch_driver
xmode_drive half_bw vdd mode_gate mode_tie vdd vss switch_driver
* mode_tie is high in the 10 MHz mode, where it gives the four opamps their full bias

* Output hold. With en low every opamp is off, and these switches hold the outputs at vss for the
* next stage. About 0.5 kOhm against the 10 uA that a 0.9 V input drives through the resistors.
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdp outp en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn outn en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INT1, lossy, real pole at 6.03 MHz
* input and feedback 1.558 R0, built as 6 segments plus 4 in parallel (1.5625 R0)
xint1 s1p s1n x1p x1n vcm ib1 int1_cm1 int1_cm1 int1_cm2 int1_cm2 mode_tie vdd vss opamp
* input, 1.5625 R0
xrin1p inp s1p vss series6_parallel4
xrin1n inn s1n vss series6_parallel4
* phase lead, R C of 0.7 ns across each input resistor (47.6 fF)
* The zero at 1/(R C) cancels the opamp's excess phase, which raised the biquad's Q to 1.25 dB of
* ripple. It is independent of the arrays, so it holds in both modes. 0.7 ns balances the ripple
* between ss_cold (too much lead) and ff_hot (too little): 0.75 ns gave 0.70 and 0.56 dB there.
xl1p inp s1p sky130_fd_pr__cap_mim_m3_1 w=4.71 l=4.71
xl1n inn s1n sky130_fd_pr__cap_mim_m3_1 w=4.71 l=4.71
* Second lead in the 5 MHz mode, three quarters of the first. The opamps' crossover falls with
* their bias while the first zero stays. An equal second lead drooped the 5 MHz passband to 0.74 dB
* at ff, 1.9 V, 85 C with res and cap high, and half of it to 0.67 dB at ff_hot. Its switch sits at
* the summing node, where the swing is small.
xl1p2 inp ls1p sky130_fd_pr__cap_mim_m3_1 w=4.08 l=4.08
xl1n2 inn ls1n sky130_fd_pr__cap_mim_m3_1 w=4.08 l=4.08
xls1p ls1p mode_gate s1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls1n ls1n mode_gate s1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feedback, 1.5625 R0
xrf1p x1p s1n vss series6_parallel4
xrf1n x1n s1p vss series6_parallel4
xc1p s1n x1p gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array
xb1p s1n x1p mode_gate mode_tie
+ bank_gate0 bank_gate1 bank_gate2 bank_gate3 bank_gate4 bank_tie0 bank_tie1 bank_tie2 bank_tie3 bank_tie4 vss cap_bank
xc1n s1p x1n gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array
xb1n s1p x1n mode_gate mode_tie
+ bank_gate0 bank_gate1 bank_gate2 bank_gate3 bank_gate4 bank_tie0 bank_tie1 bank_tie2 bank_tie3 bank_tie4 vss cap_bank
* half unit turns the search's truncation into rounding
xh1p s1n x1p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh1n s1p x1n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* INT2, damped, band-pass output x2
* x1 enters crossed (+), x3 straight (-); Q resistor 8 segments (Q 2.0)
xint2 s2p s2n x2p x2n vcm ib2 int2_cm1 int2_cm1 int2_cm2 int2_cm2 mode_tie vdd vss opamp
* from x1, R0
xra2p x1p s2p vss r0
xra2n x1n s2n vss r0
* from x3, R0
xrb2p x3p s2n vss r0
xrb2n x3n s2p vss r0
* phase lead, 74 fF across each input
xl2ap x1p s2p sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94
xl2an x1n s2n sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94
xl2bp x3p s2n sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94
xl2bn x3n s2p sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94
* second lead, 5 MHz mode
xl2ap2 x1p ls2ap sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xl2an2 x1n ls2an sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xl2bp2 x3p ls2bn sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xl2bn2 x3n ls2bp sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xls2ap ls2ap mode_gate s2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls2an ls2an mode_gate s2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls2bn ls2bn mode_gate s2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls2bp ls2bp mode_gate s2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* damping, 2 R0
xrq2p x2p s2n vss series8
xrq2n x2n s2p vss series8
xc2p s2n x2p gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array
xb2p s2n x2p mode_gate mode_tie
+ bank_gate0 bank_gate1 bank_gate2 bank_gate3 bank_gate4 bank_tie0 bank_tie1 bank_tie2 bank_tie3 bank_tie4 vss cap_bank
xc2n s2p x2n gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array
xb2n s2p x2n mode_gate mode_tie
+ bank_gate0 bank_gate1 bank_gate2 bank_gate3 bank_gate4 bank_tie0 bank_tie1 bank_tie2 bank_tie3 bank_tie4 vss cap_bank
xh2p s2n x2p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh2n s2p x2n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* INT3, lossless, low-pass output x3
xint3 s3p s3n x3p x3n vcm ib3 int3_cm1 int3_cm1 int3_cm2 int3_cm2 mode_tie vdd vss opamp
* from x2, R0
xr3p x2p s3p vss r0
xr3n x2n s3n vss r0
* phase lead, 74 fF
xl3p x2p s3p sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94
xl3n x2n s3n sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94
* second lead, 5 MHz mode
xl3p2 x2p ls3p sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xl3n2 x2n ls3n sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xls3p ls3p mode_gate s3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls3n ls3n mode_gate s3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3p s3n x3p gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array
xb3p s3n x3p mode_gate mode_tie
+ bank_gate0 bank_gate1 bank_gate2 bank_gate3 bank_gate4 bank_tie0 bank_tie1 bank_tie2 bank_tie3 bank_tie4 vss cap_bank
xc3n s3p x3n gate0 gate1 gate2 gate3 gate4 tie0 tie1 tie2 tie3 tie4 vss cap_array
xb3n s3p x3n mode_gate mode_tie
+ bank_gate0 bank_gate1 bank_gate2 bank_gate3 bank_gate4 bank_tie0 bank_tie1 bank_tie2 bank_tie3 bank_tie4 vss cap_bank
xh3p s3n x3p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh3n s3p x3n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* SUM, y = 0.211 x1 - 0.107 x2 + 0.789 x3
* feedback R0; inputs 19, 37 and 5 segments (0.2105, 0.1081, 0.800)
xsum s4p s4n outp outn vcm ib4 sum_cm1 sum_cm1 sum_cm2 sum_cm2 mode_tie vdd vss opamp
* feedback, R0
xrf4p outp s4n vss r0
xrf4n outn s4p vss r0
* from x1, 4.75 R0
xr41p x1p s4p vss series19
xr41n x1n s4n vss series19
* from x2, 9.25 R0
xr42p x2p s4n vss series37
xr42n x2n s4p vss series37
* from x3, 1.25 R0
xr43p x3p s4p vss series5
xr43n x3n s4n vss series5

* phase lead across every SUM resistor
* Each capacitor is 1.5 pF times the resistor's conductance over that of the feedback resistor, so the
* feedback factor stays flat. The input pairs put about 1.5 pF on the summing node (2/3 W L Cox),
* and SUM read 44 degrees with 0.5 pF and 46 with 1.0 pF (stability bench, tt, code 0).
xcf4p outp s4n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcf4n outn s4p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc41p x1p s4p sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42
xc41n x1n s4n sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42
xc42p x2p s4n sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xc42n x2n s4p sky130_fd_pr__cap_mim_m3_1 w=8.85 l=8.85
xc43p x3p s4p sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc43n x3n s4n sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* estimated wire loads of the routing between blocks, which is not drawn yet; the drawn cells'
* own wiring is in their extracted netlists
* Summing nodes run to both banks; outputs run to both banks, the next stage and the SUM inputs.
cw_s1p s1p vss 25f
cw_s1n s1n vss 25f
cw_s2p s2p vss 25f
cw_s2n s2n vss 25f
cw_s3p s3p vss 25f
cw_s3n s3n vss 25f
cw_s4p s4p vss 20f
cw_s4n s4n vss 20f
cw_x1p x1p vss 60f
cw_x1n x1n vss 60f
cw_x2p x2p vss 60f
cw_x2n x2n vss 60f
cw_x3p x3p vss 60f
cw_x3n x3n vss 60f
* Gate and tie lines run from the drivers to all six arrays of their bank.
cw_gate0 gate0 vss 80f
cw_gate1 gate1 vss 80f
cw_gate2 gate2 vss 80f
cw_gate3 gate3 vss 80f
cw_gate4 gate4 vss 80f
cw_bank_gate0 bank_gate0 vss 80f
cw_bank_gate1 bank_gate1 vss 80f
cw_bank_gate2 bank_gate2 vss 80f
cw_bank_gate3 bank_gate3 vss 80f
cw_bank_gate4 bank_gate4 vss 80f
cw_mode_gate mode_gate vss 80f
cw_tie0 tie0 vss 80f
cw_tie1 tie1 vss 80f
cw_tie2 tie2 vss 80f
cw_tie3 tie3 vss 80f
cw_tie4 tie4 vss 80f
cw_bank_tie0 bank_tie0 vss 80f
cw_bank_tie1 bank_tie1 vss 80f
cw_bank_tie2 bank_tie2 vss 80f
cw_bank_tie3 bank_tie3 vss 80f
cw_bank_tie4 bank_tie4 vss 80f
cw_mode_tie mode_tie vss 80f
.ends filter
