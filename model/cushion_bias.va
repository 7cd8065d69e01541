// cushion_bias: behavioural model of the analog core under a wave on its inputs.
// "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Section 3 (splitter,
// correlator) and Section 4 (the generator): each splitter divides its input by K_X and
// rectifies the ripple on its input node; the correlator combines the two paths.
//   Z_X(f)  = R_X / (1 + j f / f_X)                       input node, pole f_X
//   eps_X   = alpha_X (A |Z_X(f)| / U_T)^2                 rectification of a wave of peak A
//   I_A     = I_P / K_P (1 + eps_P),  I_B = I_N / K_N (1 + eps_N)
//   I_OUT   = K_CC(code) I_A I_B / (I_A + I_B),  K_CC(code) = kcc12 + dk (code - 12)
// Continuous time: each node's ripple v_X is squared as it comes, and first-order filters
// (f_avg) take the means, so eps_X = 2 alpha_X mean((v_X / U_T)^2) is the line above.
// Parameters come from block runs (benches/model.py).
`include "disciplines.vams"
`include "constants.vams"

module cushion_bias(vdd, vss, inn, inp, iout);
    inout vdd, vss, inn, inp, iout;
    electrical vdd, vss, inn, inp, iout;
    // means: of each pin's voltage, of its ripple squared (in U_T^2), and of each path's
    // output current (in uA, as volts)
    electrical mn, mp, qn, qp, ib, ia;

    // splitter ratios I_in / I_out
    parameter real k_n = 100 from (0:inf);
    parameter real k_p = 100 from (0:inf);
    // input nodes: operating point, resistance, pole
    parameter real iin = 10e-6 from (0:inf);
    parameter real vpin_n = 0.63;
    parameter real vpin_p = 0.81;
    parameter real r_n = 10e3 from (0:inf);
    parameter real r_p = 10e3 from (0:inf);
    parameter real fp_n = 5e6 from (0:inf);
    parameter real fp_p = 5e6 from (0:inf);
    // rectification coefficients, signed
    parameter real alpha_n = 0;
    parameter real alpha_p = 0;
    // correlator: K_CC at code 12 and its trim step
    parameter real kcc12 = 2.0 from (0:inf);
    parameter real dk = 0.03125;
    parameter integer code = 12 from [0:31];
    // averaging of the rectified terms, well below the wave
    parameter real f_avg = 1e6 from (0:inf);

    real ut, tau, vn, vp, xn, xp, in_dc, ip_dc, eps_n, eps_p, i_a, i_b, kcc, i_out;

    analog begin
        ut = $vt;
        tau = 1 / (`M_TWO_PI * f_avg);

        // input nodes: R_X || C_X about the operating point
        vn = V(inn, vss);
        vp = V(vdd, inp);
        I(inn, vss) <+ iin + (vn - vpin_n) / r_n + ddt(vn / (`M_TWO_PI * fp_n * r_n));
        I(vdd, inp) <+ iin + (vp - vpin_p) / r_p + ddt(vp / (`M_TWO_PI * fp_p * r_p));

        // node means, and the DC input currents
        I(mn) <+ V(mn) - vn + ddt(tau * V(mn));
        I(mp) <+ V(mp) - vp + ddt(tau * V(mp));
        in_dc = iin + (V(mn) - vpin_n) / r_n;
        ip_dc = iin + (V(mp) - vpin_p) / r_p;

        // rectification: mean square ripple, (A |Z_X| / U_T)^2 / 2 for a wave of peak A
        xn = (vn - V(mn)) / ut;
        xp = (vp - V(mp)) / ut;
        I(qn) <+ V(qn) - xn * xn + ddt(tau * V(qn));
        I(qp) <+ V(qp) - xp * xp + ddt(tau * V(qp));
        eps_n = 2 * alpha_n * V(qn);
        eps_p = 2 * alpha_p * V(qp);

        // splitter outputs, averaged (uA as volts)
        I(ib) <+ V(ib) - 1e6 * in_dc / k_n * (1 + eps_n) + ddt(tau * V(ib));
        I(ia) <+ V(ia) - 1e6 * ip_dc / k_p * (1 + eps_p) + ddt(tau * V(ia));
        i_b = 1e-6 * V(ib);
        i_a = 1e-6 * V(ia);

        // correlator
        kcc = kcc12 + dk * (code - 12);
        i_out = kcc * i_a * i_b / (i_a + i_b + 1e-18);
        I(iout, vss) <+ i_out;
    end
endmodule
