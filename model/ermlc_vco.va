// ermlc VCO behavioural model

// Ports are the IP's own. The tank nodes tp and tn are brought out as well, so a testbench can
// start the model from the same initial condition as the transistors and probe it by the same
// names; in use they are left to the wrapper (model/ermlc_model.spice).
//
// Every parameter comes from the model bench (benches/model.py) at one corner and view, so a
// parameter set belongs to that corner. Differential quantities are taken between tp and tn;
// the varactor charge is single-ended, vtune against each tank node.

`include "constants.vams"
`include "disciplines.vams"

module ermlc_vco(vdd, vss, en, b0, b1, b2, vtune, iref, outp, outn, tp, tn);
inout vdd, vss, en, b0, b1, b2, vtune, iref, outp, outn, tp, tn;
electrical vdd, vss, en, b0, b1, b2, vtune, iref, outp, outn, tp, tn;
electrical il, square, env, wp, wn, vg;

// tank inductor, series loss with its temperature coefficient
parameter real l_tank = 1.34e-9 from (0:inf);
parameter real r_tank = 3.31 from [0:inf);
parameter real tc_tank = 0.0;
parameter real t_tank = 27.0;

// bank capacitance and loss per code, differential
parameter real cbank0 = 0.0 from [0:inf);
parameter real cbank1 = 0.0 from [0:inf);
parameter real cbank2 = 0.0 from [0:inf);
parameter real cbank3 = 0.0 from [0:inf);
parameter real cbank4 = 0.0 from [0:inf);
parameter real cbank5 = 0.0 from [0:inf);
parameter real cbank6 = 0.0 from [0:inf);
parameter real cbank7 = 0.0 from [0:inf);
parameter real gbank0 = 0.0;
parameter real gbank1 = 0.0;
parameter real gbank2 = 0.0;
parameter real gbank3 = 0.0;
parameter real gbank4 = 0.0;
parameter real gbank5 = 0.0;
parameter real gbank6 = 0.0;
parameter real gbank7 = 0.0;

// varactor C(V) per tank node: steps of (1 + tanh((V - centre) / width)) / 2 on a grid,
// reached through the well's series resistance var_r
parameter real var_r = 1e-3 from (0:inf);
parameter real var_first = -0.8;
parameter real var_step = 0.25 from (0:inf);
parameter real var_width = 0.2 from (0:inf);
parameter real var_a0 = 0.0;
parameter real var_a1 = 0.0;
parameter real var_a2 = 0.0;
parameter real var_a3 = 0.0;
parameter real var_a4 = 0.0;
parameter real var_a5 = 0.0;
parameter real var_a6 = 0.0;
parameter real var_a7 = 0.0;
parameter real var_a8 = 0.0;
parameter real var_a9 = 0.0;
parameter real var_a10 = 0.0;
parameter real var_a11 = 0.0;
parameter real var_a12 = 0.0;
parameter real var_a13 = 0.0;
parameter real var_a14 = 0.0;
parameter real var_a15 = 0.0;
parameter real var_a16 = 0.0;
parameter real var_a17 = 0.0;
parameter real var_a18 = 0.0;
parameter real var_a19 = 0.0;

// core: differential capacitance at five envelope knots, tanh negative conductance and loss
parameter real env_m0 = 0.2;
parameter real env_m1 = 0.4;
parameter real env_m2 = 0.6;
parameter real env_m3 = 0.8;
parameter real env_m4 = 1.0;
parameter real core_c0 = 0.0;
parameter real core_c1 = 0.0;
parameter real core_c2 = 0.0;
parameter real core_c3 = 0.0;
parameter real core_c4 = 0.0;
parameter real gm = 0.03 from (0:inf);
parameter real isat = 5e-3 from (0:inf);
parameter real gloss = 0.0;

// tank common mode at the same knots of the envelope m, the mean of (V(tp) - V(tn))^2
parameter real vcm0 = 0.5;
parameter real vcm1 = 0.5;
parameter real vcm2 = 0.5;
parameter real vcm3 = 0.5;
parameter real vcm4 = 0.5;
parameter real vcm_ripple = 0.0;
parameter real tau_env = 0.25e-9 from (0:inf);
parameter real gcm = 0.1 from (0:inf);

// supply pushing about vdd0
parameter real vdd0 = 1.8 from (0:inf);
parameter real push_vcm = 0.0;
parameter real push_c = 0.0;
parameter real push_isat = 0.0;

// supply ripple on the tail's source-gate voltage, per volt of supply: a first-order high
// pass, gate_ripple s tau_gate / (1 + s tau_gate), and its effect per volt of that voltage
parameter real gate_ripple = 0.0;
parameter real tau_gate = 200e-9 from (0:inf);
parameter real tail_vcm = 0.0;
parameter real tail_c = 0.0;
parameter real tail_isat = 0.0;

// output buffer, supply and reference
parameter real buf_gain = 0.8;
parameter real buf_dc = 0.9;
parameter real r_out = 100.0 from (0:inf);
parameter real isup = 7e-3 from [0:inf);
parameter real iref0 = 160e-6 from (0:inf);
parameter real vref0 = 0.9 from (0:inf);
parameter real logic_width = 0.05 from (0:inf);

// scale of the inductor current held on node il, and of the envelope node
parameter real r_scale = 100.0 from (0:inf);
parameter real g_env = 1e-3 from (0:inf);

real supply, vd, m, ven, w0, w1, w2, cbank, gbank, scale, isat_on, r_hot;
real vcm_target, cm, c_core, v_p, v_n, q_p, q_n, vsg;

// cubic through the knots, flat beyond the ends
// Each segment is a Hermite cubic with the slope at a knot taken across its two neighbours.
// Straight lines gave the core's capacitance the wrong slope against the envelope between
// knots, and that slope sets how far the frequency moves when the supply moves the amplitude.
analog function real knots;
    input x, x0, x1, x2, x3, x4, y0, y1, y2, y3, y4;
    real x, x0, x1, x2, x3, x4, y0, y1, y2, y3, y4;
    real s0, s1, s2, s3, s4, xa, xb, ya, yb, sa, sb, h, t;
    begin
        s0 = (y1 - y0) / (x1 - x0);
        s1 = (y2 - y0) / (x2 - x0);
        s2 = (y3 - y1) / (x3 - x1);
        s3 = (y4 - y2) / (x4 - x2);
        s4 = (y4 - y3) / (x4 - x3);
        xa = x3; xb = x4; ya = y3; yb = y4; sa = s3; sb = s4;
        if (x <= x1) begin
            xa = x0; xb = x1; ya = y0; yb = y1; sa = s0; sb = s1;
        end else if (x <= x2) begin
            xa = x1; xb = x2; ya = y1; yb = y2; sa = s1; sb = s2;
        end else if (x <= x3) begin
            xa = x2; xb = x3; ya = y2; yb = y3; sa = s2; sb = s3;
        end
        h = xb - xa;
        t = min(max((x - xa) / h, 0.0), 1.0);
        knots = (2 * t * t * t - 3 * t * t + 1) * ya + (t * t * t - 2 * t * t + t) * h * sa
              + (3 * t * t - 2 * t * t * t) * yb + (t * t * t - t * t) * h * sb;
    end
endfunction

// charge of one step of the varactor's C(V): weight (1 + tanh((v - centre) / width)) / 2
analog function real step_charge;
    input v, weight, centre, width;
    real v, weight, centre, width, x, ax;
    begin
        x = (v - centre) / width;
        ax = abs(x);
        step_charge = weight * 0.5 * (v + width * (ax + ln(1.0 + exp(-2.0 * ax)) - ln(2.0)));
    end
endfunction

analog begin
    supply = V(vdd, vss);
    vd = V(tp, tn);
    m = V(env);

    // logic levels, smooth about half the supply
    ven = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * supply) / logic_width));
    w0 = 0.5 * (1.0 + tanh((V(b0, vss) - 0.5 * supply) / logic_width));
    w1 = 0.5 * (1.0 + tanh((V(b1, vss) - 0.5 * supply) / logic_width));
    w2 = 0.5 * (1.0 + tanh((V(b2, vss) - 0.5 * supply) / logic_width));

    // bank by code
    cbank = (1 - w2) * ((1 - w1) * ((1 - w0) * cbank0 + w0 * cbank1)
                      + w1 * ((1 - w0) * cbank2 + w0 * cbank3))
          + w2 * ((1 - w1) * ((1 - w0) * cbank4 + w0 * cbank5)
                      + w1 * ((1 - w0) * cbank6 + w0 * cbank7));
    gbank = (1 - w2) * ((1 - w1) * ((1 - w0) * gbank0 + w0 * gbank1)
                      + w1 * ((1 - w0) * gbank2 + w0 * gbank3))
          + w2 * ((1 - w1) * ((1 - w0) * gbank4 + w0 * gbank5)
                      + w1 * ((1 - w0) * gbank6 + w0 * gbank7));
    I(tp, tn) <+ ddt(cbank * vd) + gbank * vd;

    // inductor: l di/dt + r i = V(tp, tn), with i = V(il) / r_scale
    r_hot = r_tank * (1.0 + tc_tank * ($temperature - `P_CELSIUS0 - t_tank));
    I(tp, tn) <+ V(il) / r_scale;
    I(il) <+ (ddt(l_tank * V(il) / r_scale) + r_hot * V(il) / r_scale - vd) / r_scale;

    // reference: the mirror diode as a conductance at its bias point
    I(vdd, iref) <+ V(vdd, iref) * iref0 / vref0;
    scale = max(V(vdd, iref) / vref0, 0.0);

    // supply ripple that reaches the tail's VSG above the bias filter's corner
    I(vg) <+ g_env * (ddt(tau_gate * (V(vg) - gate_ripple * supply)) + V(vg));
    vsg = V(vg);

    // core charge, following the envelope and pushed by the supply
    c_core = knots(m, env_m0, env_m1, env_m2, env_m3, env_m4,
                   core_c0, core_c1, core_c2, core_c3, core_c4) + push_c * (supply - vdd0)
           + tail_c * vsg;
    I(tp, tn) <+ ddt(c_core * vd);

    // negative conductance limited by the tail current
    isat_on = max(isat * (1.0 + push_isat * (supply - vdd0) + tail_isat * vsg) * scale * ven,
                  1e-12);
    I(tp, tn) <+ -isat_on * tanh(gm * vd / isat_on) + gloss * vd;
    I(vdd, vss) <+ isup * scale * ven;

    // envelope of the differential swing
    // One pole at 2 ns held the 2 f0 ripple to about 1.6 %, but its lag at 10 MHz turned the
    // phase of the supply spur by several degrees through the core's capacitance. Two poles
    // at 0.25 ns hold the ripple as low with a quarter of the lag.
    I(square) <+ g_env * (ddt(tau_env * V(square)) + V(square) - vd * vd);
    I(env) <+ g_env * (ddt(tau_env * V(env)) + V(env) - V(square));

    // common mode, with its twice-f0 ripple
    vcm_target = knots(m, env_m0, env_m1, env_m2, env_m3, env_m4, vcm0, vcm1, vcm2, vcm3, vcm4)
               + vcm_ripple * (vd * vd - m) + push_vcm * (supply - vdd0) + tail_vcm * vsg;
    cm = 0.5 * (V(tp, vss) + V(tn, vss));
    I(tp, vss) <+ gcm * (cm - vcm_target);
    I(tn, vss) <+ gcm * (cm - vcm_target);

    // varactors: charge on each tank node against vtune
    v_p = V(vtune, wp);
    v_n = V(vtune, wn);
    q_p = 0.0;
    q_n = 0.0;
    q_p = q_p + step_charge(v_p, var_a0, var_first + 0.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a0, var_first + 0.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a1, var_first + 1.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a1, var_first + 1.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a2, var_first + 2.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a2, var_first + 2.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a3, var_first + 3.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a3, var_first + 3.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a4, var_first + 4.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a4, var_first + 4.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a5, var_first + 5.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a5, var_first + 5.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a6, var_first + 6.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a6, var_first + 6.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a7, var_first + 7.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a7, var_first + 7.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a8, var_first + 8.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a8, var_first + 8.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a9, var_first + 9.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a9, var_first + 9.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a10, var_first + 10.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a10, var_first + 10.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a11, var_first + 11.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a11, var_first + 11.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a12, var_first + 12.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a12, var_first + 12.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a13, var_first + 13.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a13, var_first + 13.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a14, var_first + 14.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a14, var_first + 14.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a15, var_first + 15.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a15, var_first + 15.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a16, var_first + 16.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a16, var_first + 16.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a17, var_first + 17.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a17, var_first + 17.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a18, var_first + 18.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a18, var_first + 18.0 * var_step, var_width);
    q_p = q_p + step_charge(v_p, var_a19, var_first + 19.0 * var_step, var_width);
    q_n = q_n + step_charge(v_n, var_a19, var_first + 19.0 * var_step, var_width);
    I(vtune, wp) <+ ddt(q_p);
    I(vtune, wn) <+ ddt(q_n);
    I(wp, tp) <+ V(wp, tp) / var_r;
    I(wn, tn) <+ V(wn, tn) / var_r;

    // buffered outputs
    I(outp, vss) <+ (V(outp, vss) - buf_dc - 0.5 * buf_gain * vd) / r_out;
    I(outn, vss) <+ (V(outn, vss) - buf_dc + 0.5 * buf_gain * vd) / r_out;
end

endmodule
