// Feedforward opamp, behavioural

`include "disciplines.vams"

module opamp_model(inp, inn, outp, outn, vcm, ibias, cm1_out, cm1_gate, cm2_out, cm2_gate, full_bias, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, cm1_out, cm1_gate, cm2_out, cm2_gate, full_bias, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, cm1_out, cm1_gate, cm2_out, cm2_gate, full_bias, vdd, vss;
    electrical mid_n, mid_p;

    // first stage: input pair into the mid nodes
    parameter real i1 = 100e-6 from (0:inf);
    parameter real v1 = 0.1 from (0:inf);
    parameter real g1 = 10e-6 from (0:inf);
    parameter real c1 = 200e-15 from [0:inf);

    // second stage: mid nodes into the outputs
    parameter real i2 = 500e-6 from (0:inf);
    parameter real v2 = 0.1 from (0:inf);

    // feedforward pair: inputs into the outputs, its tail shared by each side's drain factor
    parameter real iff = 500e-6 from (0:inf);
    parameter real vff = 0.2 from (0:inf);
    parameter real vsff = 1.2;
    parameter real vsat = 0.1 from (0:inf);

    // output node
    parameter real g2 = 50e-6 from (0:inf);
    parameter real c2 = 300e-15 from [0:inf);
    parameter real cin = 300e-15 from [0:inf);

    // first-stage common-mode loop
    parameter real v1cm = 1.0;
    parameter real vg1 = 0.6;
    parameter real gc1 = 100e-6 from [0:inf);
    parameter real ge1 = 20e-6 from [0:inf);
    parameter real go1 = 1e-6 from (0:inf);
    parameter real ce1 = 50e-15 from [0:inf);
    parameter real cc1 = 540e-15 from [0:inf);

    // second-stage common-mode loop
    parameter real vg2 = 0.6;
    parameter real gc2 = 1e-3 from [0:inf);
    parameter real ge2 = 40e-6 from [0:inf);
    parameter real go2 = 1e-6 from (0:inf);
    parameter real ce2 = 50e-15 from [0:inf);
    parameter real cc2 = 250e-15 from [0:inf);

    // bias input, drawn as a diode-connected load
    parameter real ib = 10e-6 from (0:inf);
    parameter real vb = 0.9 from (0:inf);

    real vin, vmid, id1, id2, idff, vmid_cm, vout_cm, share_p, share_n;

    analog begin
        vin = V(inp, inn);
        vmid = V(mid_p, mid_n);
        vmid_cm = (V(mid_p, vss) + V(mid_n, vss)) / 2;
        vout_cm = (V(outp, vss) + V(outn, vss)) / 2;

        // tanh transconductors
        id1 = i1 * tanh(vin / v1);
        id2 = i2 * tanh(vmid / v2);
        // The feedforward device whose drain rises towards its source nears triode, so its
        // side of the tail current falls and the other side takes it.
        share_p = (1 + tanh(vin / vff)) * tanh((vsff - V(outp, vss)) / vsat);
        share_n = (1 - tanh(vin / vff)) * tanh((vsff - V(outn, vss)) / vsat);
        idff = iff * (share_p - share_n) / (share_p + share_n);

        // first stage into the mid nodes
        I(mid_p, vss) <+ -id1 / 2 + g1 * (V(mid_p, vss) - v1cm) + gc1 * (V(cm1_gate, vss) - vg1);
        I(mid_n, vss) <+ id1 / 2 + g1 * (V(mid_n, vss) - v1cm) + gc1 * (V(cm1_gate, vss) - vg1);
        I(mid_p, vss) <+ c1 * ddt(V(mid_p, vss));
        I(mid_n, vss) <+ c1 * ddt(V(mid_n, vss));

        // second stage and feedforward pair into the outputs
        I(outp, vss) <+ -(id2 + idff) / 2 + g2 * (V(outp, vss) - V(vcm, vss)) + gc2 * (V(cm2_gate, vss) - vg2);
        I(outn, vss) <+ (id2 + idff) / 2 + g2 * (V(outn, vss) - V(vcm, vss)) + gc2 * (V(cm2_gate, vss) - vg2);
        I(outp, vss) <+ c2 * ddt(V(outp, vss));
        I(outn, vss) <+ c2 * ddt(V(outn, vss));
        I(inp, inn) <+ cin * ddt(vin);

        // first-stage common-mode loop, its error amplifier and fast path
        I(vss, cm1_out) <+ ge1 * (vmid_cm - v1cm);
        I(cm1_out, vss) <+ go1 * (V(cm1_out, vss) - vg1) + ce1 * ddt(V(cm1_out, vss));
        I(mid_p, cm1_out) <+ cc1 * ddt(V(mid_p, cm1_out));
        I(mid_n, cm1_out) <+ cc1 * ddt(V(mid_n, cm1_out));

        // second-stage common-mode loop, its error amplifier and fast path
        I(vss, cm2_out) <+ ge2 * (vout_cm - V(vcm, vss));
        I(cm2_out, vss) <+ go2 * (V(cm2_out, vss) - vg2) + ce2 * ddt(V(cm2_out, vss));
        I(outp, cm2_out) <+ cc2 * ddt(V(outp, cm2_out));
        I(outn, cm2_out) <+ cc2 * ddt(V(outn, cm2_out));

        // bias input
        I(vdd, ibias) <+ ib * V(vdd, ibias) / vb;
    end
endmodule
