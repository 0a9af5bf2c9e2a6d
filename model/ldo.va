// Bidlo regulator, behavioural model for OpenVAF
// Continuous-time constructs only: OpenVAF compiles cross, timer, transition,
// idtmod and absdelay but gives wrong results with them.

`include "disciplines.vams"

module ldo_model(vin, vss, vout, vref, boost_off);
    inout vin, vss, vout, vref, boost_off;
    electrical vin, vss, vout, vref, boost_off;
    electrical fb, gate, node1, node2, node3, mirror, vref_int, irep_f, vin_lp;

    // node1, node2, node3 (the cascode sources that carry Cc1, Cc2 and Cps) and mirror hold
    // their transistors' source or gate voltage from an arbitrary origin, so only their changes
    // count. node2 is taken from vin, because the pmos cascode's gate follows vin.

    // output capacitor, C(v) rising to cout once the channel forms
    parameter real cout = 100e-12 from (0:inf);
    parameter real cout_low = 30e-12 from [0:inf);
    parameter real cout_v = 0.5;
    parameter real cout_w = 0.05 from (0:inf);

    // ladder and Cff
    parameter real rtop = 300e3 from (0:inf);
    parameter real rbot = 300e3 from (0:inf);
    parameter real cff = 0.3e-12 from [0:inf);
    parameter real cfb = 0.3e-12 from [0:inf);

    // pass device: EKV law in vsg, Early factor, dropout
    parameter real is_pass = 1e-3 from (0:inf);
    parameter real vt_pass = 0.6;
    parameter real ut_pass = 0.04 from (0:inf);
    parameter real lambda_pass = 0.1 from [0:inf);
    parameter real vdsat_pass = 0.1 from (0:inf);

    // pass gate: C(vsg) to vin from cg_low to cg_high, Miller part to vout, the rest to vss, drive node
    parameter real cg_low = 1e-12 from [0:inf);
    parameter real cg_high = 2e-12 from [0:inf);
    parameter real cg_v = 0.7;
    parameter real cg_w = 0.1 from (0:inf);
    parameter real cgd = 0.2e-12 from [0:inf);
    parameter real cgvss = 0.05e-12 from [0:inf);
    parameter real cdrive = 0.1e-12 from [0:inf);

    // replica and its low-pass, bias law of the amplifier
    parameter real rep_scale = 1e-3 from (0:inf);
    parameter real rep_power = 1 from (0:inf);
    parameter real rep_limit = 10e-6 from (0:inf);
    parameter real tau_rep = 0.2e-6 from (0:inf);
    parameter real tail0 = 0.38e-6 from [0:inf);
    parameter real tail1 = 6 from [0:inf);
    parameter real branch0 = 1e-6 from [0:inf);
    parameter real branch1 = 7 from [0:inf);
    parameter real bias_on = 0.9;
    parameter real bias_w = 0.05 from (0:inf);

    // input pair: gm over drain current of one side
    parameter real gm_id_pair = 20 from (0:inf);

    // current sinks on the mirror node, and the output cascodes, EKV laws
    parameter real is_sink = 1e-6 from (0:inf);
    parameter real ut_sink = 0.04 from (0:inf);
    parameter real cmirror = 0.3e-12 from (0:inf);
    parameter real is_ncas = 1e-6 from (0:inf);
    parameter real ut_ncas = 0.03 from (0:inf);
    parameter real is_pcas = 1e-6 from (0:inf);
    parameter real ut_pcas = 0.03 from (0:inf);
    parameter real swing = 0.1 from (0:inf);

    // compensation, each on its own cascode source node
    parameter real cc1 = 1e-12 from [0:inf);
    parameter real cc2 = 1e-12 from [0:inf);
    parameter real cnode1 = 0.2e-12 from (0:inf);
    parameter real cnode2 = 0.2e-12 from (0:inf);

    // soft start and the output bleed
    parameter real tau_soft = 2e-6 from (0:inf);
    parameter real ibleed = 8e-6 from [0:inf);

    // psrr booster: Cps from the plate into its own cascode, a fixed bias and a replica part,
    // and the plate's low-pass, which boost_off selects
    parameter real cps = 1e-12 from [0:inf);
    parameter real cnode3 = 0.05e-12 from (0:inf);
    parameter real is_bcas = 1e-6 from (0:inf);
    parameter real ut_bcas = 0.03 from (0:inf);
    parameter real booster0 = 0.5e-6 from [0:inf);
    parameter real booster1 = 1 from [0:inf);
    parameter real source0 = 1e-6 from [0:inf);
    parameter real tau_lp = 5e-6 from (0:inf);
    parameter real boost_w = 0.05 from (0:inf);

    real vsg, vsd, ipass, irep, on, tail, ibranch, ia, ib;
    real isink, incas, ipcas, qgate, qout;
    real ibooster, ibcas, off, vplate, iplate;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // EKV interpolation, weak inversion exp(u) to strong inversion (u/2)^2
    analog function real ekv;
        input u;
        real u;
        begin
            ekv = pow(softplus(u / 2), 2);
        end
    endfunction

    analog begin
        // pass device and its gate charge
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        ipass = is_pass * ekv((vsg - vt_pass) / ut_pass) * (1 + lambda_pass * vsd) * tanh(vsd / vdsat_pass);
        I(vin, vout) <+ ipass;
        qgate = cg_low * vsg + (cg_high - cg_low) * cg_w * softplus((vsg - cg_v) / cg_w);
        I(vin, gate) <+ ddt(qgate);
        I(gate, vout) <+ cgd * ddt(V(gate, vout));
        I(gate, vss) <+ cgvss * ddt(V(gate, vss));
        I(gate, vss) <+ cdrive * ddt(V(gate, vss));

        // replica current, its power law below 1 and the bias block's clamp,
        // then its low-pass, as a voltage over 100 kohm
        irep = rep_scale * pow(0.5 * (ipass + sqrt(ipass * ipass + 1e-18)), rep_power);
        irep = irep / sqrt(1 + pow(irep / rep_limit, 2));
        I(irep_f, vss) <+ V(irep_f, vss) / 100e3 - irep;
        I(irep_f, vss) <+ tau_rep / 100e3 * ddt(V(irep_f, vss));

        // amplifier bias, off until the supply can hold the bias mirrors
        on = 0.5 * (1 + tanh((V(vin, vss) - bias_on) / bias_w));
        tail = on * (tail0 + tail1 * V(irep_f, vss) / 100e3);
        ibranch = on * (branch0 + branch1 * V(irep_f, vss) / 100e3);

        // input pair, fb side into the mirror side of the fold
        ia = tail / 2 * (1 - tanh(gm_id_pair * V(fb, vref_int) / 2));
        ib = tail - ia;

        // mirror node sets both sinks
        isink = is_sink * ekv(V(mirror, vss) / ut_sink);
        I(mirror, vss) <+ isink - ia - ibranch + cmirror * ddt(V(mirror, vss));

        // output cascodes, driven at their sources, each cut off as drive nears its rail
        incas = is_ncas * ekv(-V(node1, vss) / ut_ncas) * (1 - exp(-V(gate, vss) / swing));
        ipcas = is_pcas * ekv(V(node2, vss) / ut_pcas) * (1 - exp(-V(vin, gate) / swing));
        I(node1, vss) <+ isink - ib - incas + cnode1 * ddt(V(node1, vss));
        I(node1, vout) <+ cc1 * ddt(V(node1, vout));
        I(node2, vss) <+ ipcas - ibranch + cnode2 * ddt(V(node2, vss));
        I(node2, vout) <+ cc2 * ddt(V(node2, vss) + V(vin, vout));
        I(gate, vss) <+ incas - ipcas;

        // booster: its fixed sources into node2 and, on the twin, into the mirror against the
        // twin's cascode, which keep the fold balanced, and its cascode from the pass gate into
        // node3; the sources' own cascode closes as drive nears vin, the sinks' as drive nears vss
        ibooster = on * (booster0 + booster1 * V(irep_f, vss) / 100e3);
        ibcas = is_bcas * ekv(-V(node3, vss) / ut_bcas) * (1 - exp(-V(gate, vss) / swing));
        I(node2, vss) <+ -on * source0 * (1 - exp(-V(vin, gate) / swing));
        I(mirror, vss) <+ ibooster - on * source0;
        I(gate, vss) <+ ibcas;
        I(node3, vss) <+ ibooster * (1 - exp(-V(gate, vss) / swing)) - ibcas + cnode3 * ddt(V(node3, vss));

        // Cps's plate on vin, or on the low-passed vin with boost_off high
        off = 0.5 * (1 + tanh((V(boost_off, vss) - V(vin, vss) / 2) / boost_w));
        vplate = (1 - off) * V(vin, vss) + off * V(vin_lp, vss);
        iplate = cps * ddt(vplate - V(node3, vss));
        I(vin, node3) <+ (1 - off) * iplate;
        I(vin_lp, node3) <+ off * iplate;
        I(vin_lp, vin) <+ V(vin_lp, vin) / 1e6;
        I(vin_lp, vss) <+ tau_lp / 1e6 * ddt(V(vin_lp, vss));

        // ladder with Cff
        I(vout, fb) <+ V(vout, fb) / rtop + cff * ddt(V(vout, fb));
        I(fb, vss) <+ V(fb, vss) / rbot + cfb * ddt(V(fb, vss));

        // output capacitor and the bias block's bleed
        qout = cout_low * V(vout, vss) + (cout - cout_low) * cout_w * softplus((V(vout, vss) - cout_v) / cout_w);
        I(vout, vss) <+ ddt(qout) + ibleed * tanh(V(vout, vss) / 0.1);

        // soft start of the reference
        I(vref_int, vss) <+ V(vref_int, vref) / 100e3 + tau_soft / 100e3 * ddt(V(vref_int, vss));
    end
endmodule
