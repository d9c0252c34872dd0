* Elliptic filter core
.subckt filter inp inn outp outn vcm ib1 ib2 ib3 ib4 c0 c1 c2 c3 c4 vdd vss

* Every resistor is a chain of one 2.5 kOhm res_high_po segment (w=1 l=6.53), so ratios hold at every corner.
* R0 is four segments.

* INT1, lossy, real pole at 6.03 MHz
* input and feedback 1.558 R0, built as 6 segments plus 4 in parallel (1.5625 R0)
xint1 s1p s1n x1p x1n vcm ib1 int1_cm1 int1_cm1 int1_cm2 int1_cm2 vdd vss opamp
Xrin1p_1 inp rin1p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_2 rin1p_1 rin1p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_3 rin1p_2 rin1p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_4 rin1p_3 rin1p_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_5 rin1p_4 rin1p_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_6 rin1p_5 rin1p_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_p1 rin1p_6 s1p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_p2 rin1p_6 s1p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_p3 rin1p_6 s1p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1p_p4 rin1p_6 s1p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_1 inn rin1n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_2 rin1n_1 rin1n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_3 rin1n_2 rin1n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_4 rin1n_3 rin1n_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_5 rin1n_4 rin1n_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_6 rin1n_5 rin1n_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_p1 rin1n_6 s1n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_p2 rin1n_6 s1n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_p3 rin1n_6 s1n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrin1n_p4 rin1n_6 s1n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_1 x1p rf1p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_2 rf1p_1 rf1p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_3 rf1p_2 rf1p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_4 rf1p_3 rf1p_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_5 rf1p_4 rf1p_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_6 rf1p_5 rf1p_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_p1 rf1p_6 s1n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_p2 rf1p_6 s1n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_p3 rf1p_6 s1n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1p_p4 rf1p_6 s1n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_1 x1n rf1n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_2 rf1n_1 rf1n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_3 rf1n_2 rf1n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_4 rf1n_3 rf1n_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_5 rf1n_4 rf1n_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_6 rf1n_5 rf1n_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_p1 rf1n_6 s1p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_p2 rf1n_6 s1p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_p3 rf1n_6 s1p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf1n_p4 rf1n_6 s1p vss sky130_fd_pr__res_high_po w=1 l=6.53
xc1p s1n x1p c0 c1 c2 c3 c4 vdd vss cap_array
xc1n s1p x1n c0 c1 c2 c3 c4 vdd vss cap_array
* half unit turns the search's truncation into rounding
xh1p s1n x1p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh1n s1p x1n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* INT2, damped, band-pass output x2
* x1 enters crossed (+), x3 straight (-); Q resistor 8 segments (Q 2.0)
xint2 s2p s2n x2p x2n vcm ib2 int2_cm1 int2_cm1 int2_cm2 int2_cm2 vdd vss opamp
Xra2p_1 x1p ra2p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xra2p_2 ra2p_1 ra2p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xra2p_3 ra2p_2 ra2p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xra2p_4 ra2p_3 s2p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xra2n_1 x1n ra2n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xra2n_2 ra2n_1 ra2n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xra2n_3 ra2n_2 ra2n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xra2n_4 ra2n_3 s2n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrb2p_1 x3p rb2p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrb2p_2 rb2p_1 rb2p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrb2p_3 rb2p_2 rb2p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrb2p_4 rb2p_3 s2n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrb2n_1 x3n rb2n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrb2n_2 rb2n_1 rb2n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrb2n_3 rb2n_2 rb2n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrb2n_4 rb2n_3 s2p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2p_1 x2p rq2p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2p_2 rq2p_1 rq2p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2p_3 rq2p_2 rq2p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2p_4 rq2p_3 rq2p_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2p_5 rq2p_4 rq2p_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2p_6 rq2p_5 rq2p_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2p_7 rq2p_6 rq2p_7 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2p_8 rq2p_7 s2n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2n_1 x2n rq2n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2n_2 rq2n_1 rq2n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2n_3 rq2n_2 rq2n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2n_4 rq2n_3 rq2n_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2n_5 rq2n_4 rq2n_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2n_6 rq2n_5 rq2n_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2n_7 rq2n_6 rq2n_7 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrq2n_8 rq2n_7 s2p vss sky130_fd_pr__res_high_po w=1 l=6.53
xc2p s2n x2p c0 c1 c2 c3 c4 vdd vss cap_array
xc2n s2p x2n c0 c1 c2 c3 c4 vdd vss cap_array
xh2p s2n x2p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh2n s2p x2n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* INT3, lossless, low-pass output x3
xint3 s3p s3n x3p x3n vcm ib3 int3_cm1 int3_cm1 int3_cm2 int3_cm2 vdd vss opamp
Xr3p_1 x2p r3p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr3p_2 r3p_1 r3p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr3p_3 r3p_2 r3p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr3p_4 r3p_3 s3p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr3n_1 x2n r3n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr3n_2 r3n_1 r3n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr3n_3 r3n_2 r3n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr3n_4 r3n_3 s3n vss sky130_fd_pr__res_high_po w=1 l=6.53
xc3p s3n x3p c0 c1 c2 c3 c4 vdd vss cap_array
xc3n s3p x3n c0 c1 c2 c3 c4 vdd vss cap_array
xh3p s3n x3p sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xh3n s3p x3n sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07

* SUM, y = 0.211 x1 - 0.107 x2 + 0.789 x3
* feedback R0; inputs 19, 37 and 5 segments (0.2105, 0.1081, 0.800)
xsum s4p s4n outp outn vcm ib4 sum_cm1 sum_cm1 sum_cm2 sum_cm2 vdd vss opamp
Xrf4p_1 outp rf4p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4p_2 rf4p_1 rf4p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4p_3 rf4p_2 rf4p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4p_4 rf4p_3 s4n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4n_1 outn rf4n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4n_2 rf4n_1 rf4n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4n_3 rf4n_2 rf4n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xrf4n_4 rf4n_3 s4p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_1 x1p r41p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_2 r41p_1 r41p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_3 r41p_2 r41p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_4 r41p_3 r41p_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_5 r41p_4 r41p_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_6 r41p_5 r41p_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_7 r41p_6 r41p_7 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_8 r41p_7 r41p_8 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_9 r41p_8 r41p_9 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_10 r41p_9 r41p_10 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_11 r41p_10 r41p_11 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_12 r41p_11 r41p_12 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_13 r41p_12 r41p_13 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_14 r41p_13 r41p_14 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_15 r41p_14 r41p_15 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_16 r41p_15 r41p_16 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_17 r41p_16 r41p_17 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_18 r41p_17 r41p_18 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41p_19 r41p_18 s4p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_1 x1n r41n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_2 r41n_1 r41n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_3 r41n_2 r41n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_4 r41n_3 r41n_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_5 r41n_4 r41n_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_6 r41n_5 r41n_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_7 r41n_6 r41n_7 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_8 r41n_7 r41n_8 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_9 r41n_8 r41n_9 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_10 r41n_9 r41n_10 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_11 r41n_10 r41n_11 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_12 r41n_11 r41n_12 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_13 r41n_12 r41n_13 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_14 r41n_13 r41n_14 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_15 r41n_14 r41n_15 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_16 r41n_15 r41n_16 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_17 r41n_16 r41n_17 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_18 r41n_17 r41n_18 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr41n_19 r41n_18 s4n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_1 x2p r42p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_2 r42p_1 r42p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_3 r42p_2 r42p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_4 r42p_3 r42p_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_5 r42p_4 r42p_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_6 r42p_5 r42p_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_7 r42p_6 r42p_7 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_8 r42p_7 r42p_8 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_9 r42p_8 r42p_9 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_10 r42p_9 r42p_10 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_11 r42p_10 r42p_11 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_12 r42p_11 r42p_12 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_13 r42p_12 r42p_13 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_14 r42p_13 r42p_14 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_15 r42p_14 r42p_15 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_16 r42p_15 r42p_16 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_17 r42p_16 r42p_17 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_18 r42p_17 r42p_18 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_19 r42p_18 r42p_19 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_20 r42p_19 r42p_20 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_21 r42p_20 r42p_21 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_22 r42p_21 r42p_22 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_23 r42p_22 r42p_23 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_24 r42p_23 r42p_24 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_25 r42p_24 r42p_25 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_26 r42p_25 r42p_26 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_27 r42p_26 r42p_27 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_28 r42p_27 r42p_28 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_29 r42p_28 r42p_29 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_30 r42p_29 r42p_30 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_31 r42p_30 r42p_31 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_32 r42p_31 r42p_32 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_33 r42p_32 r42p_33 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_34 r42p_33 r42p_34 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_35 r42p_34 r42p_35 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_36 r42p_35 r42p_36 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42p_37 r42p_36 s4n vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_1 x2n r42n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_2 r42n_1 r42n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_3 r42n_2 r42n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_4 r42n_3 r42n_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_5 r42n_4 r42n_5 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_6 r42n_5 r42n_6 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_7 r42n_6 r42n_7 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_8 r42n_7 r42n_8 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_9 r42n_8 r42n_9 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_10 r42n_9 r42n_10 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_11 r42n_10 r42n_11 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_12 r42n_11 r42n_12 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_13 r42n_12 r42n_13 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_14 r42n_13 r42n_14 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_15 r42n_14 r42n_15 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_16 r42n_15 r42n_16 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_17 r42n_16 r42n_17 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_18 r42n_17 r42n_18 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_19 r42n_18 r42n_19 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_20 r42n_19 r42n_20 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_21 r42n_20 r42n_21 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_22 r42n_21 r42n_22 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_23 r42n_22 r42n_23 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_24 r42n_23 r42n_24 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_25 r42n_24 r42n_25 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_26 r42n_25 r42n_26 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_27 r42n_26 r42n_27 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_28 r42n_27 r42n_28 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_29 r42n_28 r42n_29 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_30 r42n_29 r42n_30 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_31 r42n_30 r42n_31 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_32 r42n_31 r42n_32 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_33 r42n_32 r42n_33 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_34 r42n_33 r42n_34 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_35 r42n_34 r42n_35 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_36 r42n_35 r42n_36 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr42n_37 r42n_36 s4p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43p_1 x3p r43p_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43p_2 r43p_1 r43p_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43p_3 r43p_2 r43p_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43p_4 r43p_3 r43p_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43p_5 r43p_4 s4p vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43n_1 x3n r43n_1 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43n_2 r43n_1 r43n_2 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43n_3 r43n_2 r43n_3 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43n_4 r43n_3 r43n_4 vss sky130_fd_pr__res_high_po w=1 l=6.53
Xr43n_5 r43n_4 s4n vss sky130_fd_pr__res_high_po w=1 l=6.53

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
