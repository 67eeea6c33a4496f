// evlogq: the macro's blocks as their equations, continuous in time

`include "constants.vams"
`include "disciplines.vams"

// softplus, exact in both tails
`define SOFTPLUS(x) (max((x), 0.0) + ln(1.0 + exp(-abs(x))))
// a follower's current x >= 0, bounded to m by its base drive; 2.5e-5 low at x = m/10
`define BOUND(x, m) ((x) / pow(1.0 + pow((x) / (m), 4), 0.25))

// band low: the first pilot band; band high: the second, every capacitor of the loop with its
// bank (change it only while en is low, as on the macro)
module evlogq(vdd, vss, en, band, iamp, ioi, ioq);
    inout vdd, vss, en, band, iamp, ioi, ioq;
    electrical vdd, vss, en, band, iamp, ioi, ioq;

    // states on their capacitors, V = nf*V_T*ln(I/Is) as on the cells' state nodes
    electrical c1, c2;
    // integ_inv's input tap of the Q state, behind its phase error
    electrical qd;
    // detector's hold, servo's doublet, servo's Cc, vk's pole pair: vk and its second state
    electrical vh, vd, vc, vkf, vkb;
    // bias start and the release ramp, normalised to 1
    electrical bb, rr;

    // Defaults are the block decks' readings at tt (benches/model.py, which passes each corner's
    // own on the model line); the pins, start and supply current are not read from blocks.

    // ptat_bias: I_B = nf*V_T*ln(n_ratio)/R_B, R_B = r_b*(1 + tc_rb*(T - tnom))
    parameter real tnom = 27.0;              // C
    parameter real nf = 1.018 from (0:inf);   // npn13G2 emission coefficient
    parameter real n_ratio = 8 from (1:inf);
    parameter real r_b = 7011 from (0:inf); // ohm
    parameter real tc_rb = 1.992e-05;              // 1/K
    parameter real t_bias = 1.353e-07 from (0:inf); // s

    // the iamp input diode, a Q unit; its current is the class-A level I_DC
    parameter real is_q = 1.2025e-17 from (0:inf); // A, npn13G2 Nx=1
    // npn13G2 current gain: base currents of 80 uA of copies damp an integrator 1.2 to 1.6 deg
    parameter real beta = 700.0 from (1:inf);

    // integrators: C*nf*V_T*dI/dt = kg*I_B*(...), kg the gain per unit bias against
    // 1/(C*nf*V_T). In the second band each state node gains its bank: C = c_state + kg*c_bank,
    // since the model's C is kg times the node's whole capacitance and the bank adds its own
    parameter real c1_state = 4.76e-12 from (0:inf); // F
    parameter real c2_state = 4.76e-12 from (0:inf); // F
    // the banks as the kit gives them at the corner (benches/model.py reads them from the cells);
    // C2's holds the kick cap's bank, which keeps the kick at nf*V_T*ln(1/kick_ratio)
    parameter real c1_bank = 4.764e-12 from [0:inf); // F
    parameter real c2_bank = 4.803e-12 from [0:inf); // F
    // the block decks' values at tt; benches/model.py passes each corner's
    parameter real kg_inv = 0.9412 from (0:inf);
    parameter real kg_ni = 0.9656 from (0:inf);
    // each integrator's phase error at f0 beyond the ideal 90 deg, as its block deck reads it
    // on the signal the other integrator takes (integ_inv's out, integ_ni's copy), integ_ni's
    // against its own input: positive, a lag, an excess phase that grows the loop
    parameter real phi_inv = 2.027;            // deg
    parameter real phi_ni = 0.07957;             // deg

    // damping input of integ_inv, current into c1: -gd*(vk - vk0), limited to +-I_B/4, gd in
    // the model's terms (against kg_inv*I_B/I_DC); vk0 balances integ_inv alone at DC, both
    // read once the deck's servo has settled
    parameter real gd = 2.64e-06 from (0:inf); // A/V
    parameter real vk0 = 0.7798;               // V

    // peak_det: vpk - vref = det_gain*ln(A/(det_ref*I_DC)) of the crest A, through a hold.
    // det_lag and det_decay are the first band's; in the second the hold and its filter gain
    // their banks and the period doubles with the states, so the lag scales with the hold's and
    // filter's capacitance and the bleed's droop rate with the hold's
    parameter real det_gain = 0.283 from (0:inf);   // V per unit of ln A, the slope at balance
    parameter real det_lag = 6.61e-08 from (0:inf); // s, the hold's lag and the refresh's mean T/8
    parameter real det_decay = 5.334e+05 from (0:inf); // V/s, the bleed on the hold and vpk
    parameter real c_hold = 1.301e-12 from (0:inf);      // F, the hold
    parameter real c_hold_bank = 1.301e-12 from [0:inf); // F
    parameter real c_filt = 2.517e-13 from (0:inf);     // F, the filter on vpk
    parameter real c_filt_bank = 2.517e-13 from [0:inf); // F
    parameter real det_ref = 0.5331 from (0:inf);   // crest at balance, per I_DC, as the copies carry it
    // the four-phase hold's refresh ripple on vpk at 4*f0, peak to peak
    parameter real det_ripple = 0.001832 from [0:inf); // V

    // servo_ota: vk = vk_preset + Gm*D(s)*(Rz + 1/(s*Cc))*(vpk - vref), clamped, then the lead
    // over vk's pole pair, (1 + s/wl)/(1 + s/(q_vk*wv) + (s/wv)^2), wl = 2*pi*f_lead,
    // wv = 2*pi*f_vk; D(s) = (1 + s/wdz)/(1 + s/wdp), wdz = 2*pi*f_dz, wdp = 2*pi*f_dp
    parameter real gm = 1.208e-06 from (0:inf); // S
    parameter real rz = 4.914e+05 from (0:inf); // ohm
    parameter real cc = 3.478e-12 from (0:inf); // F, the kit's Miller cap at the corner
    parameter real cc_bank = 3.478e-12 from [0:inf); // F, its bank, in the second band
    parameter real vk_preset = 0.8829;         // V, vk while enb is high
    parameter real vk_min = 0.259;             // V, the clamps
    parameter real vk_max = 2.453;             // V
    // vk's pole pair: m6's loop, closed through Rz and cz at MHz
    parameter real f_vk = 1.077e+07 from (0:inf); // Hz
    parameter real q_vk = 1.195 from (0:inf);
    // the servo's lead: the wire loads on sa and sb bypass Rd at MHz; Rz's joints add a little
    parameter real f_lead = 1.23e+08 from (0:inf); // Hz
    // Gm's doublet: the cap across one of Rd's four units
    parameter real f_dz = 2.155e+05 from (0:inf); // Hz
    parameter real f_dp = 3.602e+05 from (0:inf); // Hz

    // start: release of states, hold and servo after en, and integ_ni's kick
    parameter real t_rel = 1.1e-6 from (0:inf);  // s, enb's delay and the release ramp
    parameter real t_edge = 1e-9 from (0:inf);   // s
    parameter real kick_ratio = 0.5 from (0:1];  // I_Q/I_DC just after the release

    // pins: n_pin*(2*I_DC - I), sinks
    parameter real n_pin = 8.0 from (0:inf);
    parameter real v_pin = 0.3 from (0:inf);  // V, output cascode's headroom
    parameter real idd_on = 0.395e-3 from [0:inf); // A, from vdd at tt

    // operating-point outputs
    (* desc = "time-constant current", units = "A" *) real ib;
    (* desc = "class-A level", units = "A" *) real idc;
    (* desc = "I state", units = "A" *) real ii;
    (* desc = "Q state", units = "A" *) real iq;
    (* desc = "damping current into c1", units = "A" *) real id;
    (* desc = "damping control", units = "V" *) real vk;
    (* desc = "detector reading against vref", units = "V" *) real vpk;
    (* desc = "release of states, hold and servo" *) real rel;

    // local scales: node capacitance of the normalised states, switch and anti-windup
    localparam real cn = 1e-12;
    localparam real g_sw = 1e-4;
    localparam real g_aw = 1e-3;
    localparam real g_tap = 1e-6;
    localparam real tau_t = 1e-9;
    localparam real w_en = 0.01;
    localparam real w_vk = 5e-3;
    localparam real v_rail = 1.0;
    localparam real v_qs = 0.3;

    real vtn, dtemp, i_plus, i_minus, sat_i, sat_q, rb, ib0, w0, w0f, en_s, ben, tau_r, w_r, relk;
    real e_plus_i, e_minus_i, e_plus_q, e_minus_q, tau_ni, ii_tap, k_inv, iq_tap, lim;
    real i_ac, q_ac, ratio_ab, crest_i, crest_q, amp, u, vf, m4;
    real vk_raw, vk_lo, vk_cl, w_pair, wc, pin_i, pin_q, vpd;
    real b2, c1b, c2b, chb, lag_b, decay_b, ccb;

    analog begin
        // bias
        vtn = nf * $vt;
        dtemp = $temperature - (tnom + `P_CELSIUS0);
        rb = r_b * (1.0 + tc_rb * dtemp);
        ib0 = vtn * ln(n_ratio) / rb;

        // enable receiver at vdd/2; no rail, no enable
        en_s = 0.25 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / w_en))
                    * (1.0 + tanh((V(vdd, vss) - v_rail) / w_en));
        I(bb, vss) <+ cn * ddt(V(bb, vss)) + cn / t_bias * (V(bb, vss) - en_s);
        ben = max(V(bb, vss), 0.0);
        ib = ib0 * ben;

        // band receiver at vdd/2, a hard one: the band is set while en is low, and a smooth one
        // coupled every capacitor's equation to V(band) and V(vdd), which moved the solver's
        // pivots and stalled the first band's run at fast on the release edge
        if (V(band, vss) > 0.5 * V(vdd, vss))
            b2 = 1.0;
        else
            b2 = 0.0;
        // each band's capacitors; at b2 = 0 each is the first band's to the bit
        c1b = c1_state + b2 * kg_inv * c1_bank;
        c2b = c2_state + b2 * kg_ni * c2_bank;
        chb = c_hold + b2 * c_hold_bank;
        lag_b = det_lag * ((chb + c_filt + b2 * c_filt_bank) / (c_hold + c_filt));
        decay_b = det_decay / (chb / c_hold);
        ccb = cc + b2 * cc_bank;

        // release ramp crosses 1/2 at t_rel after en; en low resets it at once
        tau_r = t_rel / ln(2.0);
        I(rr, vss) <+ cn * ddt(V(rr, vss))
                      + cn / tau_r * (1.0 + 1e3 * (1.0 - en_s)) * (V(rr, vss) - en_s);
        w_r = t_edge / (4.0 * tau_r);
        rel = en_s * 0.5 * (1.0 + tanh((V(rr, vss) - 0.5) / w_r));
        // the kick lands three edges after the switches open
        relk = en_s * 0.5 * (1.0 + tanh((V(rr, vss) - 0.5 - 6.0 * w_r) / w_r));

        // iamp input diode
        idc = is_q * limexp(V(iamp, vss) / vtn);
        I(iamp, vss) <+ idc - is_q;

        ii = is_q * limexp(V(c1, vss) / vtn);
        iq = is_q * limexp(V(c2, vss) / vtn);
        wc = 0.02 * idc + 1e-12;
        // an E+ follower passes at most beta*I_B, its base drive; a cross-over's qs at most
        // sqrt(beta*I_B*I_DC), where its base current starves qt. Unbounded, a clipped state's
        // trough drove amperes into its capacitor; bounded alike, the two froze a dying state
        i_plus = beta * ib + 1e-9;
        i_minus = sqrt(beta * ib * idc) + 1e-9;
        // qs, collector on the state node, saturates as a dying state pulls it towards vss
        sat_i = 0.5 * (1.0 + tanh((V(c1, vss) - v_qs) / (0.1 * v_qs)));
        sat_q = 0.5 * (1.0 + tanh((V(c2, vss) - v_qs) / (0.1 * v_qs)));

        // integ_inv: C1*nf*V_T*dI_I/dt = kg_inv*I_B*(I_DC - I_Q) + I_I*I_d. Each term reaches
        // c1 divided by I_I: the E+ follower brings I_B*(2*I_DC - I_Q)/I_I (q1 carries the
        // complement, which cannot go negative), the cross-over takes I_B*I_DC/I_I out.
        // vk up, more damping.
        // its phase error on its input tap: V(qd) lags V(c2) by tau_t, and the tap takes
        // k_inv of the difference, a derivative at f0 that turns the tap by phi_inv either way
        // (a derivative of V(c2) itself, as integ_ni's tap below, coupled the two states'
        // derivatives, which the solver could not start from the enable edge)
        w0 = ib * sqrt(kg_inv * kg_ni / (c1b * c2b)) / vtn;
        // while I_B comes up the states are held, and the taps' phase terms, scaled by 1/w0,
        // would be stiff there: they take w0 no lower than at a tenth of I_B
        w0f = max(w0, 0.1 * ib0 * sqrt(kg_inv * kg_ni / (c1b * c2b)) / vtn);
        I(qd, vss) <+ g_tap * (tau_t * ddt(V(qd, vss)) + V(qd, vss) - V(c2, vss));
        k_inv = tan(phi_inv * `M_PI / 180.0) / (w0f * tau_t);
        iq_tap = iq * limexp(-k_inv * (V(c2, vss) - V(qd, vss)) / vtn);
        e_plus_i = `BOUND(kg_inv * ib * wc * `SOFTPLUS((2.0 * idc - iq_tap) / wc) / ii, i_plus);
        e_minus_i = `BOUND(kg_inv * ib * idc / ii, i_minus) * sat_i;
        lim = 0.25 * ib + 1e-15;
        id = -rel * lim * tanh(gd * (V(vkf, vss) - vk0) / lim);
        I(c1, vss) <+ c1b * ddt(V(c1, vss)) - (e_plus_i - e_minus_i + id);
        // precharge on iref (the iamp diode) while held
        I(c1, iamp) <+ (1.0 - rel) * g_sw * V(c1, iamp);

        // integ_ni: C2*nf*V_T*dI_Q/dt = kg_ni*I_B*(I_I(t - tau_ni) - I_DC). Its phase error is
        // a delay of the I tap, tau_ni = tan(phi_ni)/w0, so the angle holds as I_B moves. Its
        // first-order form is bounded to a factor e: unbounded, the fast fall of a clipping
        // state ran the tap, and the Q state with it, away
        tau_ni = tan(phi_ni * `M_PI / 180.0) / w0f;
        ii_tap = ii * exp(-tanh(tau_ni * ddt(V(c1, vss)) / vtn));
        e_plus_q = `BOUND(kg_ni * ib * ii_tap / iq, i_plus);
        e_minus_q = `BOUND(kg_ni * ib * idc / iq, i_minus) * sat_q;
        I(c2, vss) <+ c2b * ddt(V(c2, vss)) - (e_plus_q - e_minus_q);
        I(c2, iamp) <+ (1.0 - rel) * g_sw * V(c2, iamp);
        // kick: c2 pulled down by nf*V_T*ln(1/kick_ratio) as the switch opens
        I(c2, vss) <+ c2b * vtn * ln(1.0 / kick_ratio) * ddt(relk);

        // detector: the AC of each state about its own rest point (the damping current shifts
        // Q's). b*i^2 + a*q^2 holds over a cycle of the lossless loop, so the crests follow
        // without ripple, and the larger one is read
        i_ac = ii - idc;
        q_ac = iq - idc * (1.0 + id / (kg_inv * ib + 1e-15));
        ratio_ab = kg_inv * c2b / (kg_ni * c1b);
        crest_i = sqrt(i_ac * i_ac + ratio_ab * q_ac * q_ac + 1e-6 * idc * idc);
        crest_q = sqrt(i_ac * i_ac / ratio_ab + q_ac * q_ac + 1e-6 * idc * idc);
        amp = 0.5 * (crest_i + crest_q - 1e-3 * idc
                     + sqrt(pow(crest_i - crest_q, 2) + 1e-6 * idc * idc));
        u = det_gain * ln(amp / (det_ref * idc));
        // the follower charges the hold by an exponential of its drive, the bleed discharges
        // it: lag det_lag for small steps, det_decay on a falling crest
        vf = lag_b * decay_b;
        I(vh, vss) <+ chb * ddt(V(vh, vss))
                      - rel * chb * decay_b * (limexp((u - V(vh, vss)) / vf) - 1.0);
        // hold preset on vref while held
        I(vh, vss) <+ (1.0 - rel) * g_sw * V(vh, vss);
        // ripple: the four crests refresh the hold every quarter cycle and the bleed droops it
        // between; here it rides on the larger of |i| and |q| against the crest, which runs
        // from 1/sqrt(2) to 1 at 4*f0 with a mean of 2*sqrt(2)/pi, scaled to det_ripple p-p
        m4 = 0.5 * (sqrt(i_ac * i_ac + 1e-6 * idc * idc) + sqrt(ratio_ab * q_ac * q_ac
                    + 1e-6 * idc * idc) + abs(sqrt(i_ac * i_ac + 1e-6 * idc * idc)
                    - sqrt(ratio_ab * q_ac * q_ac + 1e-6 * idc * idc)));
        vpk = V(vh, vss) + rel * det_ripple * (m4 / crest_i - 2.0 * sqrt(2.0) / `M_PI)
                           / (1.0 - 1.0 / sqrt(2.0));

        // Gm's doublet, r*vpk - (r - 1)*vpk/(1 + s/wdp) with r = f_dp/f_dz, one state on vd
        I(vd, vss) <+ cn * ddt(V(vd, vss)) + cn * `M_TWO_PI * f_dp * (V(vd, vss) - vpk);
        vpd = (f_dp * vpk - (f_dp - f_dz) * V(vd, vss)) / f_dz;

        // servo: Cc integrates Gm*D(s)*(vpk - vref); past a clamp the excess is taken off Cc
        vk_raw = vk_preset + V(vc, vss) + gm * rz * vpd;
        vk_lo = vk_min + w_vk * `SOFTPLUS((vk_raw - vk_min) / w_vk);
        vk_cl = vk_max - w_vk * `SOFTPLUS((vk_max - vk_lo) / w_vk);
        I(vc, vss) <+ ccb * ddt(V(vc, vss)) - rel * gm * vpd + g_aw * (vk_raw - vk_cl);
        // Cc shorted while held
        I(vc, vss) <+ (1.0 - rel) * g_sw * V(vc, vss);
        // the lead over the pair, vk itself its first state (an algebraic output node stalled
        // the solver at the enable edge at fast):
        // dvk/dt = wv*(V(vkb) - vk/q_vk + wv/wl*vk_cl), dV(vkb)/dt = wv*(vk_cl - vk)
        w_pair = `M_TWO_PI * f_vk;
        I(vkf, vss) <+ cn * ddt(V(vkf, vss)) + cn * w_pair * (V(vkf, vss) / q_vk - V(vkb, vss)
                       - f_vk / f_lead * vk_cl);
        I(vkb, vss) <+ cn * ddt(V(vkb, vss)) + cn * w_pair * (V(vkf, vss) - vk_cl);
        vk = V(vkf, vss);

        // x8 pin stages: n_pin*(2*I_DC - I), both inverted alike, so Q still lags I
        pin_i = n_pin * wc * `SOFTPLUS((2.0 * idc - ii) / wc);
        pin_q = n_pin * wc * `SOFTPLUS((2.0 * idc - iq) / wc);
        // each stage off below its cascode's headroom
        I(ioi, vss) <+ ben * pin_i * 0.5 * (1.0 + tanh(8.0 * V(ioi, vss) / v_pin - 4.0));
        I(ioq, vss) <+ ben * pin_q * 0.5 * (1.0 + tanh(8.0 * V(ioq, vss) / v_pin - 4.0));
        I(vdd, vss) <+ ben * idd_on;
    end
endmodule
