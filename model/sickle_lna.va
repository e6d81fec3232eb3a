// Sickle LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module sickle_lna(rfin, out, en, b2, b1, b0, cres, vdd, vss);
    inout rfin, out, en, b2, b1, b0, cres, vdd, vss;
    electrical rfin, out, en, b2, b1, b0, cres, vdd, vss;
    electrical ra, rb, rc, g, m1, m2, p, y, o;

    // The defaults are the model bench's fit at the typical corner on the extracted core.

    // Series branch from rfin to the gate: gate inductor and DC block
    parameter real r_s = 9.010 from (0:inf);
    parameter real l_s = 6.008e-9 from (0:inf);
    parameter real c_s = 5.192e-12 from (0:inf);

    // Trim bank at the gate, at the code
    parameter real c0 = 408.3e-15 from (0:inf);
    parameter real c_b2 = 202.0e-15 from [0:inf);
    parameter real c_b1 = 101.2e-15 from [0:inf);
    parameter real c_b0 = 50.40e-15 from [0:inf);

    // Input devices seen from the gate, source inductors included
    parameter real r_m = 195.5 from (0:inf);
    parameter real l_m = 3.477e-9 from (0:inf);
    parameter real c_m = 587.9e-15 from (0:inf);

    // Hold the gate's DC level, far above the gate's impedance at RF
    parameter real r_dc = 1e6 from (0:inf);

    // Code bit and enable threshold width
    parameter real v_soft = 0.02 from (0:inf);

    // Transadmittance stage, transresistance stage and follower
    parameter real gm = 51.52e-3 from (0:inf);
    parameter real fg = 1.704e9 from (0:inf);
    parameter real vip3 = 0.2691 from (0:inf);
    parameter real rt = 210.5 from (0:inf);
    parameter real ft = 2.368e9 from (0:inf);
    parameter real af = 0.6815 from (0:inf);
    parameter real fo = 13.64e9 from (0:inf);
    parameter real rout = 1 from (0:inf);
    parameter real vout_dc = 0.5314;
    parameter real vdd_nom = 1.2 from (0:inf);
    parameter real idd = 10.30e-3 from [0:inf);

    // Standby: supply current, gain as a share of the enabled gain, and output level
    parameter real idd_off = 90.2e-9 from [0:inf);
    parameter real a_off = 0.00916 from [0:1];
    parameter real vout_off = 0.0;

    // Input noise voltage and feedback resistor
    parameter real vn = 0.7963e-9 from [0:inf);
    parameter real rf = 241 from (0:inf);

    real vsup, h2, h1, h0, on, cg, ix;

    analog begin
        // Decide each code bit and the enable smoothly at half the supply
        vsup = V(vdd, vss);
        h2 = 0.5 * (1 + tanh((V(b2, vss) - vsup / 2) / v_soft));
        h1 = 0.5 * (1 + tanh((V(b1, vss) - vsup / 2) / v_soft));
        h0 = 0.5 * (1 + tanh((V(b0, vss) - vsup / 2) / v_soft));
        on = 0.5 * (1 + tanh((V(en, vss) - vsup / 2) / v_soft));
        cg = c0 + c_b2 * h2 + c_b1 * h1 + c_b0 * h0;

        // Series branch
        I(rfin, ra) <+ V(rfin, ra) / r_s;
        V(ra, rb) <+ white_noise(vn * vn, "input");
        V(rb, rc) <+ l_s * ddt(I(rb, rc));
        I(rc, g) <+ c_s * ddt(V(rc, g));

        // Bank and input devices from the gate to ground
        I(g, vss) <+ V(g, vss) / r_dc;
        I(g, vss) <+ ddt(cg * V(g, vss));
        I(g, m1) <+ V(g, m1) / r_m;
        V(m1, m2) <+ l_m * ddt(I(m1, m2));
        I(m2, vss) <+ c_m * ddt(V(m2, vss));

        // Transadmittance stage: the gate voltage through the stage's pole, then its cubic term
        // The cubic term of tanh(u) = u - u^3/3 puts the two-tone IIP3 at an amplitude of vip3 at p.
        I(p, vss) <+ V(p, vss) - V(g, vss) + ddt(V(p, vss)) / (`M_TWO_PI * fg);
        ix = (a_off + (1 - a_off) * on) * gm * (vip3 / 2) * tanh(2 * V(p, vss) / vip3);

        // Transresistance stage with its pole
        I(y, vss) <+ ix + V(y, vss) / rt + ddt(V(y, vss)) / (`M_TWO_PI * ft * rt);
        I(y, vss) <+ white_noise(4 * `P_K * $temperature / rf, "feedback");

        // Follower with its output pole
        I(o, vss) <+ V(o, vss) - af * V(y, vss) + ddt(V(o, vss)) / (`M_TWO_PI * fo);
        I(out, vss) <+ (V(out, vss) - V(o, vss) - (on * vout_dc + (1 - on) * vout_off) * vsup / vdd_nom) / rout;

        // Supply current and capacitance monitor in pF
        I(vdd, vss) <+ (on * idd + (1 - on) * idd_off) * vsup / vdd_nom;
        V(cres, vss) <+ cg * 1e12;
    end
endmodule
