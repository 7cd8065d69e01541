// cushion_bias: behavioural model of the analog core under a wave on its inputs.
// "A Current Generator Robust to EMI for Ultra-Low-Voltage ICs", Section 3 (splitter,
// correlator) and Section 4 (the generator). Every node that rectifies is a node of its own:
//   N input   pin v1, cg v2, g v3: each node's C to VSS, C12 and C23 across the two input
//             cascodes; I1(v1 - v2) and I2(v2 - v3) through them, I3(v3) into the diodes,
//             I_J(-v1) beyond VSS; I_B = I3 / K_N (1 + eps_N)
//   P input   Cp dvp/dt = i_P - Ip(vp) + I_J(vp - VDD)     vp = VDD - V(pin); I_A = Ip / K_P (1 + eps_P),
//                                                          one pole fo_p on the way out
//   each step I(v) = Is ln^2(1 + exp((v - Vt) / (2 n U_T)))  (EKV), beyond a rail
//   I_J(v) = Isj (exp(v / (nj U_T)) - 1)
//   each splitter's own rectification  eps_X = a_X r_X^e_X, r_X the RMS of the pin's ripple (U_T)
//   through a first-order high-pass at fm_X (cb_nsplit: the cascodes' common gate cg moves its
//   drains; cb_psplit: its stage 2's gate-source ripple)
//   correlator  C n U_T dw/dt = i - I0 e^w for the turnaround diode ia (fed I_A) and the outer
//   diodes pa (fed the turnaround's copy I0 e^w_ia) and ibn (fed I_B); with u = I0 e^w,
//   I_OUT = K_CC(code) u_A u_B / (u_A + u_B),  K_CC(code) = kcc12 + dk (code - 12)
// A sub-threshold diode whose gate carries a ripple of amplitude v passes I0(v / (n U_T)) times
// its current on average (I0 the modified Bessel function): each pin and each outer diode here
// is such a law, so its mean voltage falls by n U_T ln I0 while its mean current stays the input's;
// what passes into I_OUT is what the junctions beyond the rails, the splitters' own terms and the
// correlator's product make of the ripple. Parameters come from block runs (benches/model.py).
`include "disciplines.vams"
`include "constants.vams"

module cushion_bias(vdd, vss, inn, inp, iout);
    inout vdd, vss, inn, inp, iout;
    electrical vdd, vss, inn, inp, iout;
    // N input's inner nodes; the P output's pole (uA as volts); the pins' low-passed ripple (U_T)
    // and its mean square; the correlator's ln(I / I0) of ia, pa, ibn
    electrical cg, g, op_, hn, hp, qn, qp, wia, wa, wb;

    parameter real iin = 10e-6 from (0:inf);
    // N input: pin to cg, cg to g, g to VSS
    parameter real is1 = 30e-6 from (0:inf);
    parameter real vt1 = 0.2;
    parameter real n1 = 1.3 from (0:inf);
    parameter real is2 = 30e-6 from (0:inf);
    parameter real vt2 = 0.2;
    parameter real n2 = 1.2 from (0:inf);
    parameter real is3 = 5e-6 from (0:inf);
    parameter real vt3 = 0.17;
    parameter real n3 = 1.1 from (0:inf);
    parameter real c1 = 2.4e-12 from [0:inf);
    parameter real c2 = 7.7e-12 from (0:inf);
    parameter real c3 = 27e-12 from (0:inf);
    parameter real c12 = 0 from [0:inf);
    parameter real c23 = 0 from [0:inf);
    // P input: VDD to pin
    parameter real isp = 5e-6 from (0:inf);
    parameter real vtp = 0.33;
    parameter real np = 1.1 from (0:inf);
    parameter real cp = 4.8e-12 from (0:inf);
    parameter real fo_p = 1e9 from (0:inf);
    // beyond the rails
    parameter real isj_n = 1e-18 from [0:inf);
    parameter real nj_n = 1 from (0:inf);
    parameter real isj_p = 1e-18 from [0:inf);
    parameter real nj_p = 1 from (0:inf);
    // splitters
    parameter real k_n = 100 from (0:inf);
    parameter real k_p = 100 from (0:inf);
    parameter real a_n = 0;
    parameter real a_p = 0;
    parameter real e_n = 1 from (0:inf);
    parameter real e_p = 1 from (0:inf);
    parameter real fm_n = 5e6 from (0:inf);
    parameter real fm_p = 5e6 from (0:inf);
    // correlator
    parameter real c_ia = 1.5e-12 from (0:inf);
    parameter real n_t = 2 from (0:inf);
    parameter real c_a = 2e-12 from (0:inf);
    parameter real n_a = 1.5 from (0:inf);
    parameter real c_b = 1.3e-12 from (0:inf);
    parameter real n_b = 1.5 from (0:inf);
    parameter real kcc12 = 2.0 from (0:inf);
    parameter real dk = 0.03125;
    parameter integer code = 12 from [0:31];
    // mean of the squared ripple, below the wave
    parameter real f_avg = 1e6 from (0:inf);
    // leakage of the N input's nodes: defines them where the EKV steps are off
    parameter real g_leak = 1e-12 from [0:inf);

    real ut, tau, l, x, v1, v2, v3, vp, i1, i2, i3, ip, ijn, ijp, i_a, i_b, ia0, ib0, ua, ub;
    real eps_n, eps_p, kcc;

    analog begin
        ut = $vt;
        tau = 1 / (`M_TWO_PI * f_avg);
        ia0 = iin / k_p;
        ib0 = iin / k_n;

        // N input
        v1 = V(inn, vss);
        v2 = V(cg, vss);
        v3 = V(g, vss);
        l = ln(1 + limexp((v1 - v2 - vt1) / (2 * n1 * ut)));
        i1 = is1 * l * l;
        l = ln(1 + limexp((v2 - v3 - vt2) / (2 * n2 * ut)));
        i2 = is2 * l * l;
        l = ln(1 + limexp((v3 - vt3) / (2 * n3 * ut)));
        i3 = is3 * l * l;
        ijn = isj_n * (limexp(-v1 / (nj_n * ut)) - 1);
        I(inn, vss) <+ i1 - ijn + g_leak * v1 + ddt(c1 * v1);
        I(cg, vss) <+ i2 - i1 + g_leak * v2 + ddt(c2 * v2);
        I(g, vss) <+ i3 - i2 + g_leak * v3 + ddt(c3 * v3);
        I(inn, cg) <+ ddt(c12 * (v1 - v2));
        I(cg, g) <+ ddt(c23 * (v2 - v3));

        // P input
        vp = V(vdd, inp);
        l = ln(1 + limexp((vp - vtp) / (2 * np * ut)));
        ip = isp * l * l;
        ijp = isj_p * (limexp(-vp / (nj_p * ut)) - 1);
        I(vdd, inp) <+ ip - ijp + ddt(cp * vp);
        I(op_) <+ V(op_) - 1e6 * ip / k_p + ddt(V(op_) / (`M_TWO_PI * fo_p));

        // each splitter's own rectification
        I(hn) <+ V(hn) - v1 / ut + ddt(V(hn) / (`M_TWO_PI * fm_n));
        I(hp) <+ V(hp) - vp / ut + ddt(V(hp) / (`M_TWO_PI * fm_p));
        x = v1 / ut - V(hn);
        I(qn) <+ V(qn) - x * x + ddt(tau * V(qn));
        x = vp / ut - V(hp);
        I(qp) <+ V(qp) - x * x + ddt(tau * V(qp));
        eps_n = a_n * pow(max(V(qn), 0), e_n / 2);
        eps_p = a_p * pow(max(V(qp), 0), e_p / 2);
        i_b = i3 / k_n * (1 + eps_n);
        i_a = 1e-6 * V(op_) * (1 + eps_p);

        // correlator's diodes, in 0.1 uA units
        I(wia) <+ 1e7 * (ia0 * limexp(V(wia)) - i_a) + ddt(1e7 * c_ia * n_t * ut * V(wia));
        I(wa) <+ 1e7 * (ia0 * limexp(V(wa)) - ia0 * limexp(V(wia))) + ddt(1e7 * c_a * n_a * ut * V(wa));
        I(wb) <+ 1e7 * (ib0 * limexp(V(wb)) - i_b) + ddt(1e7 * c_b * n_b * ut * V(wb));
        ua = ia0 * limexp(V(wa));
        ub = ib0 * limexp(V(wb));

        // translinear core
        kcc = kcc12 + dk * (code - 12);
        I(iout, vss) <+ kcc * ua * ub / (ua + ub);
    end
endmodule
