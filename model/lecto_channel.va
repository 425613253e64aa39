// lecto_channel: behavioural model of one LECTO channel (current-mirror differentiator, P-node copy
// and current comparator), continuous-time for OpenVAF: ddt, limexp, sqrt and tanh only, no events.
//
// Ports
//   A    photodiode node; the bench's photocurrent leaves A (with its 50 fF photodiode) as it does
//        in the transistor benches; brighter means V_A falls
//   EV   the channel's event decision as a voltage: VDD while the comparator is tripped (the
//        channel pulls the wired-OR line), VSS otherwise
//   VDD, VSS
// Inner nodes G (integrating node), P (C's return plate) and D (comparator node) follow the cells
// (architecture, sections "The current-mirror differentiator" and "Copy of the charging current and
// the comparator"). U_T = kT/q at the simulation temperature ($vt).
//
// Node A, charge balance (MP2 feeds A, the photocurrent drains it):
//   c_a dV_A/dt = I_2 - I_ph
//   I_2 = i_s ln^2(1 + sqrt(I_w / i_s)) exp(V_SD2/(r_o2 i_ro2)),  I_w = i0 exp(V_SG2/(n2 U_T))
//   with V_SG2 = VDD - V_G, V_SD2 = VDD - V_A. MP2 is an exponential mirror, I_2 = I_w, while
//   I_w is far under its specific current i_s; toward 10 nA it leaves weak inversion, and the EKV
//   interpolation ln^2(1 + sqrt(.)) bends it there (its local slope factor grows with the current).
//   Its output resistance is r_o2 at i_ro2 and scales as 1/I_2.
// Node G, the follower MP1 (gate A, source G) against the tail MPB:
//   c_g dV_G/dt + c d(V_G - V_P)/dt = I_B - I_1
//   I_1 = i_cmax exp( (V_G - V_A - v_sg1)/(n1 U_T) ),  n1 = i_cmax/(g_m U_T)   (g_m at I_1 = i_cmax)
//   I_B = i_cmax + g_of (VDD - V_G - v_sdb),            g_of = g_m (1/a_f - 1)   (gain a_f below 1)
//   A darker step turns MP1 off: G then slews up at i_cmax over its capacitance (the slew limit).
// Node P, the diode MPP against its sink: a floor (MNP) and the recovery leg (MNX):
//   c_p dV_P/dt + c d(V_P - V_G)/dt = I_PP - i_fl - I_X
//   I_PP = i_p exp( (VDD - V_P - v_sgp)/(n_p U_T) )          (i_p: MPP's current at rest)
//   so P moves by alpha = c/(c + c_p) of G and recovers with (c + c_p) n_p U_T / I_sink.
// Node D, the comparator: MPM's copy m_c I_PP against MNT's (1 + theta) m_c i_p, with the rest clamp
// MCL supplying the copy's shortfall I_CL (theta of the copy, theta m_c i_p, at the rest level v_d0):
//   c_d dV_D/dt = m_c I_PP (1 - exp((V_D - VDD)/U_T)) - (1 + theta) m_c i_p (1 - exp(-V_D/U_T)) + I_CL
//   I_CL = theta m_c i_p exp((v_d0 - V_D)/v_cl),              c_d = q_th / v_sw
//   (the clamp's current fades over v_cl as D rises, as the comparator's block bench shows)
//   The channel trips once the charge above threshold reaches q_th, i.e. V_D = v_d0 + v_sw, and
//   the inverters pass the decision on t_inv later (a first-order lag of time constant t_inv/ln 2,
//   so that a sharp trip crosses VDD/2 at EV after t_inv):
//   (t_inv / ln 2) dV_EV/dt = VDD (1 + tanh((V_D - v_d0 - v_sw)/v_w)) / 2 - V_EV.
// The recovery leg: MCL's current, mirrored against the knee sink MNR and mirrored again onto P,
// pulls k_x times its excess over the knee i_kn from P, and nothing under the knee:
//   I_X = k_x pos(I_CL - i_kn),      pos(u) = (u + sqrt(u^2 + w_kn^2)) / 2   (max(u, 0), rounded over w_kn)
//   At rest I_CL sits just over the knee (i_fl + I_X = i_p). A darkening lifts P, the copy falls,
//   I_CL grows towards MNT's whole sink and the leg pulls P back to rest in about a millisecond;
//   a brightening turns MCL off, the leg lets go and only the floor i_fl stays on P (the packet).
//   The leg is quasi-static here. The transistors' leg makes half its change 100 to 270 us after
//   MCL's (its inner nodes F and H; the leg opened, P forced 3 mV down and 3 to 80 mV up from rest,
//   extracted core, tt): near the end of a recovery from a fall of 1 or 10 nA to 100 pA their P
//   undershoots its rest by 7 to 8 mV and D rises to 0.28 to 0.31 V, the model's P and D do not,
//   and a 50 pA step 1 ms after such a fall flagged in 0.08 ms on the transistors against 0.27 to
//   0.28 ms on the model (scratch runs beside the model bench, 2026-12-22).

`include "disciplines.vams"
`include "constants.vams"

module lecto_channel(A, EV, VDD, VSS);
    inout A, EV, VDD, VSS;
    electrical A, EV, VDD, VSS;
    electrical G, P, D, E;

    // MP2, the mirror output
    parameter real i0 = 1e-17 from (0:inf);       // A, MP2's weak-inversion current extrapolated to V_SG = 0, V_SD = 0
    parameter real n2 = 1.3 from [1:3];           // MP2's weak-inversion slope factor
    parameter real i_s = 40e-9 from (0:inf);      // A, MP2's specific current (where it leaves weak inversion)
    parameter real r_o2 = 1e11 from (0:inf);      // ohm, MP2's output resistance at i_ro2
    parameter real i_ro2 = 100e-12 from (0:inf);  // A, the current at which r_o2 is given
    parameter real c_a = 35e-15 from (0:inf);     // F, node A's own capacitance (the bench adds the photodiode's)
    // MP1, the follower, and its tail MPB
    parameter real g_m = 3e-6 from (0:inf);       // S, MP1's transconductance at i_cmax
    parameter real a_f = 0.98 from (0:1];         // the follower's gain dV_G/dV_A
    parameter real i_cmax = 100e-9 from (0:inf);  // A, the tail current I_bias: G's slew limit is i_cmax over its capacitance
    parameter real v_sg1 = 0.35 from (0:inf);     // V, MP1's V_SG at i_cmax
    parameter real v_sdb = 0.5 from (0:inf);      // V, the tail's V_SD (VDD - V_G) at the fit's working point
    parameter real c_g = 50e-15 from [0:inf);     // F, G's own capacitance to ground
    parameter real c = 3e-12 from (0:inf);        // F, the integrating capacitor between G and P, as extracted
    // P, the diode MPP and its sink: the floor MNP and the recovery leg MNX
    parameter real c_p = 300e-15 from (0:inf);    // F, P's capacitance to ground (MPP, MPM gates, C's bottom plate, wiring)
    parameter real i_p = 80e-12 from (0:inf);     // A, MPP's current at rest (P's standing current)
    parameter real n_p = 1.35 from [1:3];         // MPP's slope factor (with its self-cascode)
    parameter real v_sgp = 0.6 from (0:inf);      // V, MPP's V_SG (VDD - V_P) at i_p
    parameter real i_fl = 40e-12 from [0:inf);    // A, the floor MNP's sink on P
    parameter real k_x = 9 from [0:inf);          // the leg's gain: MNX's current over MCL's excess above the knee
    parameter real i_kn = 33e-12 from [0:inf);    // A, the knee: MCL's current at which the leg starts to pull
    parameter real w_kn = 1e-12 from (0:inf);     // A, the knee's rounding
    // D, the current comparator
    parameter real m_c = 2 from (0:inf);          // the copy's gain I(MPM)/I(MPP)
    parameter real theta = 0.22 from (0:inf);     // the clamp's current at rest over the copy's
    parameter real q_th = 4e-15 from (0:inf);     // C, the charge above threshold that trips the comparator
    parameter real v_d0 = 0.24 from (0:inf);      // V, D's rest level (held by the clamp)
    parameter real v_sw = 0.2 from (0:inf);       // V, D's rise from rest to the trip
    parameter real v_cl = 0.1 from (0:inf);       // V, the span over which the rest clamp's current fades as D rises
    parameter real t_inv = 20e-6 from [0:inf);    // s, the inverters' delay from D's trip to EV
    parameter real v_w = 0.01 from (0:inf);       // V, width of EV's smooth threshold

    real ut, n1, g_of, c_d;
    localparam real G_E = 1e-9;                   // S, the scale of node E's equation (no physical meaning)
    real iw, i2, i1, ib, ipp, icl, ix;

    analog begin
        ut = $vt;
        n1 = i_cmax / (g_m * ut);
        g_of = g_m * (1.0 / a_f - 1.0);
        c_d = q_th / v_sw;

        // node A: MP2 feeds A; c_a holds it
        iw = i0 * limexp(V(VDD, G) / (n2 * ut));
        i2 = i_s * pow(ln(1.0 + sqrt(iw / i_s)), 2) * limexp(V(VDD, A) / (r_o2 * i_ro2));
        I(VDD, A) <+ i2;
        I(A, VSS) <+ ddt(c_a * V(A, VSS));

        // node G: the follower MP1 sinks i1, the tail sources ib; C couples G to P
        i1 = i_cmax * limexp((V(G, A) - v_sg1) / (n1 * ut));
        ib = i_cmax + g_of * (V(VDD, G) - v_sdb);
        I(G, VSS) <+ i1;
        I(VDD, G) <+ ib;
        I(G, VSS) <+ ddt(c_g * V(G, VSS));
        I(G, P) <+ ddt(c * V(G, P));

        // the clamp MCL's current (the copy's shortfall) and the recovery leg it drives
        icl = theta * m_c * i_p * limexp((v_d0 - V(D, VSS)) / v_cl);
        ix = k_x * 0.5 * (icl - i_kn + sqrt((icl - i_kn) * (icl - i_kn) + w_kn * w_kn));

        // node P: the diode MPP against the floor and the recovery leg
        ipp = i_p * limexp((V(VDD, P) - v_sgp) / (n_p * ut));
        I(VDD, P) <+ ipp;
        I(P, VSS) <+ i_fl;
        I(P, VSS) <+ ix;
        I(P, VSS) <+ ddt(c_p * V(P, VSS));

        // node D: MPM's copy against MNT's sink, the rest clamp, and D's effective capacitance
        I(VDD, D) <+ m_c * ipp * (1.0 - limexp(V(D, VDD) / ut));
        I(D, VSS) <+ (1.0 + theta) * m_c * i_p * (1.0 - limexp(-V(D, VSS) / ut));
        I(VDD, D) <+ icl;
        I(D, VSS) <+ ddt(c_d * V(D, VSS));

        // the event decision at E (the trip, lagged by the inverters), driven out on EV;
        // E's node equation is scaled by G_E = 1 nS so that its currents sit near the channel's
        I(E, VSS) <+ G_E * (V(E, VSS) - V(VDD, VSS) * 0.5 * (1.0 + tanh((V(D, VSS) - v_d0 - v_sw) / v_w)));
        I(E, VSS) <+ ddt(G_E * t_inv / ln(2.0) * V(E, VSS));
        V(EV, VSS) <+ V(E, VSS);
    end
endmodule
