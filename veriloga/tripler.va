// alrey-tripler: behavioural model of the tripler at one trim code and one corner.
//
// RFIN to RFOUT, both against VSS; supply and trim pins are not ports: the supply is held by
// VDD's parameter and the code by the card, one card a code, fitted by tripler/model_fit.py
// from block simulations at the same corner (benches/model.py). Continuous time only: ddt
// and smooth functions, nothing that OpenVAF compiles wrongly (cross, timer, transition,
// idtmod, absdelay).
//
// Blocks, as the architecture's "Model" describes them:
//   input   C1 from RFIN to V1, the termination to its DC level, the plates' capacitance,
//           and the core's load on V1 (its gates' capacitance and the drivers' Miller
//           feedback from V2);
//   drivers V1 through a lag (the gate delay), an inverting tanh, and a lag (the output
//           pole): V2 on +-1 about VDD/2;
//   core    I(V1, V2) plus the currents carried by V1's and V2's slopes, less IOUT's own
//           conductance and capacitance: I(V1, V2, V_IOUT) and its capacitive currents,
//           from the fit of the core's current into the filter;
//   filter  its own C2, L with its loss R, C3 and the plates' capacitance;
//   buffer  input C and G, a transconductance that limits at i_max, output R-C, and C4
//           to RFOUT.

`include "disciplines.vams"

module tripler(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical v1, gate, v2, iout, mid, bin, outn;
    branch (mid, vss) inductor;

    // SUPPLY AND DC LEVELS
    parameter real vdd = 1.2;            // V, the supply the card was fitted at
    parameter real v1_dc = 0.6;          // V, V1's DC level, set by the termination
    parameter real vo_dc = 0.6;          // V, IOUT's DC level, set by the core's divider

    // INPUT
    parameter real c1 = 21e-12;          // F, RFIN to V1
    parameter real c_rfin = 0.16e-12;    // F, RFIN to VSS: C1's bottom plates and the pad wire
    parameter real r_term = 55;          // ohm, the two termination arms in parallel
    parameter real c_v1 = 50e-15;        // F, V1 to VSS: the input block's own share
    parameter real c_gate = 0.7e-12;     // F, the core's gates and couplings seen at V1
    parameter real c_miller = 0.1e-12;   // F, the drivers' feedback from V2 to V1, per volt of V2

    // DRIVERS
    parameter real tau_in = 50e-12;      // s, the gate delay, as a lag of V1
    parameter real v_trip = 0.6;         // V, V1 at which V2 crosses VDD/2
    parameter real v_width = 0.15;       // V, V1 over which V2 swings tanh(1) of its half range
    parameter real tau_out = 20e-12;     // s, the drivers' output pole

    // CORE: static current into IOUT, a[i][j] of u**i * s**j, A/V**i
    // u = V1 - v1_dc (V), s = (V2 - VDD/2)/(VDD/2)
    parameter real a00 = 0, a10 = 0, a20 = 0, a30 = 0, a40 = 0, a50 = 0, a60 = 0;
    parameter real a01 = 0, a11 = 0, a21 = 0, a31 = 0, a41 = 0, a51 = 0, a61 = 0;
    parameter real a02 = 0, a12 = 0, a22 = 0, a32 = 0, a42 = 0, a52 = 0, a62 = 0;
    parameter real a03 = 0, a13 = 0, a23 = 0, a33 = 0, a43 = 0, a53 = 0, a63 = 0;
    // CORE: current carried by V1's slope, p[i][j] of u**i * s**j, F/V**i
    parameter real p00 = 0, p10 = 0, p20 = 0, p30 = 0, p40 = 0;
    parameter real p01 = 0, p11 = 0, p21 = 0, p31 = 0, p41 = 0;
    parameter real p02 = 0, p12 = 0, p22 = 0, p32 = 0, p42 = 0;
    // CORE: current carried by V2's slope, q[i][j] of u**i * s**j, C/V**i
    parameter real q00 = 0, q10 = 0, q20 = 0, q30 = 0, q40 = 0;
    parameter real q01 = 0, q11 = 0, q21 = 0, q31 = 0, q41 = 0;
    parameter real q02 = 0, q12 = 0, q22 = 0, q32 = 0, q42 = 0;
    // CORE: IOUT's own conductance and capacitance
    parameter real g_out = 1.3e-3;       // S
    parameter real c_out = 60e-15;       // F

    // FILTER
    parameter real c2 = 2.17e-12;        // F, IOUT to MIDDLE
    parameter real l1 = 1.2e-9;          // H, MIDDLE to VSS
    parameter real r_l1 = 6.2;           // ohm, L's loss in series
    parameter real c3 = 1.26e-12;        // F, MIDDLE to BIN
    parameter real c_mid = 30e-15;       // F, MIDDLE to VSS: the plates and wire
    parameter real c_iout = 10e-15;      // F, IOUT to VSS: the filter's wire
    parameter real c_bin = 10e-15;       // F, BIN to VSS: the filter's wire

    // BUFFER
    parameter real c_in = 0.5e-12;       // F, BIN's input capacitance, Miller's included
    parameter real g_in = 4e-3;          // S, BIN's input conductance over the output band
    parameter real gm = 60e-3;           // S, BIN to the output node, inverting, at small signal
    parameter real i_max = 13e-3;        // A, the drive's limit: the transconductance is i_max * tanh(gm * v / i_max)
    parameter real r_o = 150;            // ohm, the output node to AC ground
    parameter real c_o = 0.3e-12;        // F, the output node to AC ground
    parameter real c4 = 6.9e-12;         // F, output node to RFOUT
    parameter real c_rfout = 50e-15;     // F, RFOUT to VSS: C4's bottom plate and wire

    real u, s, vo, du, ds, a0, a1, a2, a3, p0, p1, p2, q0, q1, q2, static_current, slope_v1, slope_v2;

    analog begin
        // INPUT
        I(rfin, v1) <+ c1 * ddt(V(rfin, v1));
        I(rfin, vss) <+ c_rfin * ddt(V(rfin, vss));
        I(v1, vss) <+ (V(v1, vss) - v1_dc) / r_term + c_v1 * ddt(V(v1, vss));
        I(v1, vss) <+ c_gate * ddt(V(v1, vss)) - c_miller * ddt(V(v2, vss));

        // DRIVERS: gate = lag(V1); V2 = VDD/2 * (1 + lag(-tanh((gate - v_trip)/v_width)))
        // Both lags are unit conductances with tau of capacitance: internal nodes only.
        I(gate, vss) <+ V(gate, vss) - V(v1, vss) + tau_in * ddt(V(gate, vss));
        I(v2, vss) <+ V(v2, vss) - vdd / 2 * (1 - tanh((V(gate, vss) - v_trip) / v_width))
                      + tau_out * ddt(V(v2, vss));

        // CORE
        u = V(v1, vss) - v1_dc;
        s = (V(v2, vss) - vdd / 2) / (vdd / 2);
        vo = V(iout, vss) - vo_dc;
        du = ddt(V(v1, vss));
        ds = ddt(s);
        // each power of s carries a polynomial in u (Horner's form)
        a0 = a00 + u * (a10 + u * (a20 + u * (a30 + u * (a40 + u * (a50 + u * a60)))));
        a1 = a01 + u * (a11 + u * (a21 + u * (a31 + u * (a41 + u * (a51 + u * a61)))));
        a2 = a02 + u * (a12 + u * (a22 + u * (a32 + u * (a42 + u * (a52 + u * a62)))));
        a3 = a03 + u * (a13 + u * (a23 + u * (a33 + u * (a43 + u * (a53 + u * a63)))));
        static_current = a0 + s * (a1 + s * (a2 + s * a3));
        p0 = p00 + u * (p10 + u * (p20 + u * (p30 + u * p40)));
        p1 = p01 + u * (p11 + u * (p21 + u * (p31 + u * p41)));
        p2 = p02 + u * (p12 + u * (p22 + u * (p32 + u * p42)));
        slope_v1 = p0 + s * (p1 + s * p2);
        q0 = q00 + u * (q10 + u * (q20 + u * (q30 + u * q40)));
        q1 = q01 + u * (q11 + u * (q21 + u * (q31 + u * q41)));
        q2 = q02 + u * (q12 + u * (q22 + u * (q32 + u * q42)));
        slope_v2 = q0 + s * (q1 + s * q2);
        // the core drives its current into IOUT; IOUT's own G and C draw from it
        I(iout, vss) <+ -(static_current + slope_v1 * du + slope_v2 * ds)
                        + g_out * vo + c_out * ddt(V(iout, vss));

        // FILTER
        I(iout, mid) <+ c2 * ddt(V(iout, mid));
        I(iout, vss) <+ c_iout * ddt(V(iout, vss));
        I(mid, vss) <+ c_mid * ddt(V(mid, vss));
        V(inductor) <+ r_l1 * I(inductor) + l1 * ddt(I(inductor));
        I(mid, bin) <+ c3 * ddt(V(mid, bin));
        I(bin, vss) <+ c_bin * ddt(V(bin, vss));

        // BUFFER: BIN sits at 0 V here; its DC is the transistors' concern
        I(bin, vss) <+ g_in * V(bin, vss) + c_in * ddt(V(bin, vss));
        I(outn, vss) <+ i_max * tanh(gm * V(bin, vss) / i_max) + V(outn, vss) / r_o + c_o * ddt(V(outn, vss));
        I(outn, rfout) <+ c4 * ddt(V(outn, rfout));
        I(rfout, vss) <+ c_rfout * ddt(V(rfout, vss));
    end
endmodule
