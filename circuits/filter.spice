* Elliptic filter core
.subckt filter inp inn outp outn vcm ib1 ib2 ib3 ib4 c0 c1 c2 c3 c4 vdd vss

* Every resistor is built from one 2.5 kOhm unit segment, so ratios hold at every corner.
* R0 is four segments.

* INT1, lossy, real pole at 6.03 MHz
* input and feedback 1.558 R0, built as 6 segments plus 4 in parallel (1.5625 R0)
xint1 s1p s1n x1p x1n vcm ib1 int1_cm1 int1_cm1 int1_cm2 int1_cm2 vdd vss opamp
* input, 1.5625 R0
xrin1p inp s1p vss series6_parallel4
xrin1n inn s1n vss series6_parallel4
* feedback, 1.5625 R0
xrf1p x1p s1n vss series6_parallel4
xrf1n x1n s1p vss series6_parallel4
xc1p s1n x1p c0 c1 c2 c3 c4 vdd vss cap_array
xc1n s1p x1n c0 c1 c2 c3 c4 vdd vss cap_array
* half unit turns the search's truncation into rounding
xh1p s1n x1p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh1n s1p x1n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* INT2, damped, band-pass output x2
* x1 enters crossed (+), x3 straight (-); Q resistor 8 segments (Q 2.0)
xint2 s2p s2n x2p x2n vcm ib2 int2_cm1 int2_cm1 int2_cm2 int2_cm2 vdd vss opamp
* from x1, R0
xra2p x1p s2p vss r0
xra2n x1n s2n vss r0
* from x3, R0
xrb2p x3p s2n vss r0
xrb2n x3n s2p vss r0
* damping, 2 R0
xrq2p x2p s2n vss series8
xrq2n x2n s2p vss series8
xc2p s2n x2p c0 c1 c2 c3 c4 vdd vss cap_array
xc2n s2p x2n c0 c1 c2 c3 c4 vdd vss cap_array
xh2p s2n x2p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh2n s2p x2n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* INT3, lossless, low-pass output x3
xint3 s3p s3n x3p x3n vcm ib3 int3_cm1 int3_cm1 int3_cm2 int3_cm2 vdd vss opamp
* from x2, R0
xr3p x2p s3p vss r0
xr3n x2n s3n vss r0
xc3p s3n x3p c0 c1 c2 c3 c4 vdd vss cap_array
xc3n s3p x3n c0 c1 c2 c3 c4 vdd vss cap_array
xh3p s3n x3p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh3n s3p x3n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* SUM, y = 0.211 x1 - 0.107 x2 + 0.789 x3
* feedback R0; inputs 19, 37 and 5 segments (0.2105, 0.1081, 0.800)
xsum s4p s4n outp outn vcm ib4 sum_cm1 sum_cm1 sum_cm2 sum_cm2 vdd vss opamp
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

* estimated wire loads
* Summing nodes are short; outputs run to the next stage and the SUM inputs.
cw_s1p s1p vss 15f
cw_s1n s1n vss 15f
cw_s2p s2p vss 15f
cw_s2n s2n vss 15f
cw_s3p s3p vss 15f
cw_s3n s3n vss 15f
cw_s4p s4p vss 20f
cw_s4n s4n vss 20f
cw_x1p x1p vss 40f
cw_x1n x1n vss 40f
cw_x2p x2p vss 40f
cw_x2n x2n vss 40f
cw_x3p x3p vss 40f
cw_x3n x3n vss 40f
.ends filter
