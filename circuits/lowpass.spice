* Lowpass macro analog top
.subckt lowpass inp inn outp outn vcm iref en trim_en rep_reset comp_az comp_strobe comp_out
+ code0 code1 code2 code3 code4 fcode0 fcode1 fcode2 fcode3 fcode4 half_bw vdd vss

* bias, vref string and trim branch
xbias iref en half_bw trim_en vcm ib1 ib2 ib3 ib4 ib_rep ib_cmp vrefp vrefn vdd vss bias

* filter on the fuse multiplexer's code, halved bandwidth and bias on half_bw, held at vss with en low
xfilter inp inn outp outn vcm ib1 ib2 ib3 ib4 fcode0 fcode1 fcode2 fcode3 fcode4 half_bw en vdd vss
+ filter

* replica and comparator on the search register
xreplica vrefp vrefn rep_outp rep_outn vcm ib_rep rep_reset code0 code1 code2 code3 code4 vdd vss replica
xcomp rep_outp rep_outn vrefp vrefn comp_az comp_strobe comp_out ib_cmp vdd vss comparator

* estimated wire loads of the routing between blocks, which is not drawn yet; the drawn cells'
* own wiring is in their extracted netlists
* The vref string and the replica outputs cross the macro to the comparator.
cw_vrefp vrefp vss 60f
cw_vrefn vrefn vss 60f
cw_rep_outp rep_outp vss 40f
cw_rep_outn rep_outn vss 40f
.ends lowpass
