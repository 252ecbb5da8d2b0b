// EMBER-SCALP channel, behavioural model, pin-compatible with ember_chan
// xp, xn and the pseudoresistor midpoints follow the 14 pins, for probing and nodesets.
`include "disciplines.vams"
`include "ember_chan_defaults.vams"

`define Q_E 1.602176634e-19
`define K_B 1.380649e-23
// pins read as high above half the supply, over this width
`define PIN_WIDTH 0.01
`define CLIP_WIDTH 0.01

module ember_chan_va(vdd, vss, inp, inn, out, ibias, t0, t1, t2, t3, c0, c1, settle, vcm,
        xp, xn, wellp, welln);
    inout vdd, vss, inp, inn, out, ibias, t0, t1, t2, t3, c0, c1, settle, vcm, xp, xn, wellp, welln;
    electrical vdd, vss, inp, inn, out, ibias, t0, t1, t2, t3, c0, c1, settle, vcm, xp, xn, wellp, welln;
    // bottom plates of the three switched CL units, one on c0 and two on c1
    electrical plate0, plate1, plate2;

    // bench current input, a diode-like node
    parameter real ib_ref = `EMBER_IB_REF from (0:inf);
    parameter real ib_vref = `EMBER_IB_VREF;
    parameter real ib_slope = `EMBER_IB_SLOPE from (0:inf);

    // DAC weights, I(ib) over I(ibias)
    parameter real w0 = `EMBER_W0;
    parameter real w1 = `EMBER_W1;
    parameter real w2 = `EMBER_W2;
    parameter real w3 = `EMBER_W3;
    parameter real w4 = `EMBER_W4;

    // OTA
    parameter real gm_i1 = `EMBER_GM_I1 from (0:inf);
    parameter real gm_per_i1 = `EMBER_GM_PER_I1 from (0:inf);
    parameter real gm_i2 = `EMBER_GM_I2 from (0:inf);
    parameter real gm_per_i2 = `EMBER_GM_PER_I2 from (0:inf);
    parameter real imax_ratio = `EMBER_IMAX_RATIO from (0:inf);
    parameter real a0 = `EMBER_A0 from (1:inf);
    parameter real swing_hi = `EMBER_SWING_HI from (0:inf);
    parameter real swing_lo = `EMBER_SWING_LO from (0:inf);

    // capacitors
    parameter real cin = `EMBER_CIN from [0:inf);
    parameter real cf = `EMBER_CF from [0:inf);
    parameter real cp = `EMBER_CP from [0:inf);
    parameter real cl_fixed = `EMBER_CL_FIXED from [0:inf);
    parameter real cl_unit = `EMBER_CL_UNIT from [0:inf);
    parameter real cl_plate = `EMBER_CL_PLATE from [0:inf);
    parameter real r_switch = `EMBER_R_SWITCH from (0:inf);
    parameter real g_open = `EMBER_G_OPEN from (0:inf);

    // pseudoresistor, a to b (xn to out, xp to vcm)
    parameter real pr_if = `EMBER_PR_IF from [0:inf);
    parameter real pr_nf = `EMBER_PR_NF from (0:inf);
    parameter real pr_ir = `EMBER_PR_IR from [0:inf);
    parameter real pr_nr = `EMBER_PR_NR from (0:inf);

    // settle switch, reference, noise
    parameter real r_settle = `EMBER_R_SETTLE from (0:inf);
    parameter real vcm_ratio = `EMBER_VCM_RATIO from (0:1);
    parameter real r_vcm = `EMBER_R_VCM from (0:inf);
    parameter real noise_white = `EMBER_NOISE_WHITE from [0:inf);
    parameter real noise_gm = `EMBER_NOISE_GM from (0:inf);
    parameter real noise_flicker = `EMBER_NOISE_FLICKER from [0:inf);

    real vt, supply, half, i_bench, b0, b1, b2, b3, i_ota;
    real gm_per_i, gm, i_max, i_out, go, rest, high, low, clip;
    real g_c0, g_c1, g_settle, v_n, v_p, e_nf, e_nr, e_pf, e_pr;

    analog function real level;
        input v, threshold;
        real v, threshold;
        level = 0.5 * (1 + tanh((v - threshold) / `PIN_WIDTH));
    endfunction

    analog function real softplus;
        input x;
        real x;
        if (x > 0)
            softplus = x + `CLIP_WIDTH * ln(1 + exp(-x / `CLIP_WIDTH));
        else
            softplus = `CLIP_WIDTH * ln(1 + exp(x / `CLIP_WIDTH));
    endfunction

    analog begin
        vt = `K_B * $temperature / `Q_E;
        supply = V(vdd, vss);
        half = 0.5 * supply;

        // bench current and DAC
        i_bench = ib_ref * (limexp((V(ibias, vss) - ib_vref) / ib_slope) - exp(-ib_vref / ib_slope));
        I(ibias, vss) <+ i_bench;
        b0 = level(V(t0, vss), half);
        b1 = level(V(t1, vss), half);
        b2 = level(V(t2, vss), half);
        b3 = level(V(t3, vss), half);
        i_ota = max(i_bench * (w0 + w1 * b0 + w2 * b1 + w3 * b2 + w4 * b3), 1e-15);

        // OTA
        gm_per_i = gm_per_i1 + (gm_per_i2 - gm_per_i1) * ln(i_ota / gm_i1) / ln(gm_i2 / gm_i1);
        gm = gm_per_i * i_ota;
        i_max = imax_ratio * i_ota;
        i_out = i_max * tanh(gm * V(xp, xn) / i_max);
        go = gm / a0;
        rest = vcm_ratio * supply;
        high = rest + swing_hi;
        low = rest - swing_lo;
        clip = 1e3 * gm * (softplus(V(out, vss) - high) - softplus(low - V(out, vss)));
        I(out, vss) <+ -i_out + go * (V(out, vss) - rest) + clip;
        I(out, vss) <+ white_noise(gm * noise_gm * noise_white, "ota_white");
        I(out, vss) <+ flicker_noise(gm * gm * noise_flicker, 1.0, "ota_flicker");

        // capacitors
        I(inp, xp) <+ ddt(cin * V(inp, xp));
        I(inn, xn) <+ ddt(cin * V(inn, xn));
        I(xp, vcm) <+ ddt(cf * V(xp, vcm));
        I(xn, out) <+ ddt(cf * V(xn, out));
        I(xp, vss) <+ ddt(cp * V(xp, vss));
        I(xn, vss) <+ ddt(cp * V(xn, vss));
        I(out, vss) <+ ddt(cl_fixed * V(out, vss));

        // switched CL units
        // Each unit keeps its charge as the drawn one does: its capacitors never change, and
        // its pin sets only the switch from the bottom plate to vss.
        g_c0 = level(V(c0, vss), half) / r_switch + g_open;
        g_c1 = level(V(c1, vss), half) / r_switch + g_open;
        I(out, plate0) <+ ddt(cl_unit * V(out, plate0));
        I(out, plate1) <+ ddt(cl_unit * V(out, plate1));
        I(out, plate2) <+ ddt(cl_unit * V(out, plate2));
        I(plate0, vss) <+ ddt(cl_plate * V(plate0, vss)) + g_c0 * V(plate0, vss);
        I(plate1, vss) <+ ddt(cl_plate * V(plate1, vss)) + g_c1 * V(plate1, vss);
        I(plate2, vss) <+ ddt(cl_plate * V(plate2, vss)) + g_c1 * V(plate2, vss);

        // pseudoresistors
        v_n = V(xn, out);
        v_p = V(xp, vcm);
        e_nf = limexp(v_n / (pr_nf * vt));
        e_nr = limexp(-v_n / (pr_nr * vt));
        e_pf = limexp(v_p / (pr_nf * vt));
        e_pr = limexp(-v_p / (pr_nr * vt));
        I(xn, out) <+ pr_if * (e_nf - 1) - pr_ir * (e_nr - 1);
        I(xp, vcm) <+ pr_if * (e_pf - 1) - pr_ir * (e_pr - 1);
        // Each branch's shot noise is divided by its slope factor, as for n junctions in
        // series, so that both together give 4kT/R at 0 V whatever n the fit finds.
        I(xn, out) <+ white_noise(2 * `Q_E * pr_if * (e_nf + 1) / pr_nf, "pseudo_n_forward");
        I(xn, out) <+ white_noise(2 * `Q_E * pr_ir * (e_nr + 1) / pr_nr, "pseudo_n_reverse");
        I(xp, vcm) <+ white_noise(2 * `Q_E * pr_if * (e_pf + 1) / pr_nf, "pseudo_p_forward");
        I(xp, vcm) <+ white_noise(2 * `Q_E * pr_ir * (e_pr + 1) / pr_nr, "pseudo_p_reverse");

        // settle switches
        g_settle = level(V(settle, vss), half) / r_settle;
        I(xn, out) <+ g_settle * V(xn, out);
        I(xp, vcm) <+ g_settle * V(xp, vcm);

        // midpoints, as probes only
        V(wellp, vss) <+ 0.5 * (V(xp, vss) + V(vcm, vss));
        V(welln, vss) <+ 0.5 * (V(xn, vss) + V(out, vss));

        // common-mode reference
        I(vcm, vss) <+ (V(vcm, vss) - vcm_ratio * supply) / r_vcm;
    end
endmodule
