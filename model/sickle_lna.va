// Sickle LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module sickle_lna(rfin, out, b2, b1, b0, cres, vdd, vss);
    inout rfin, out, b2, b1, b0, cres, vdd, vss;
    electrical rfin, out, b2, b1, b0, cres, vdd, vss;
    electrical ra, rb, g, y, o;

    // The defaults are the model bench's fit at the typical corner on the extracted core.

    // Input network at the code
    parameter real c0 = 724.5e-15 from (0:inf);
    parameter real c_b2 = 190.9e-15 from [0:inf);
    parameter real c_b1 = 94.90e-15 from [0:inf);
    parameter real c_b0 = 47.47e-15 from [0:inf);
    parameter real l_in = 4.792e-9 from (0:inf);
    parameter real r_in = 64.73 from (0:inf);
    parameter real r_exp = 1.785 from [0:inf);

    // Code bit threshold width
    parameter real v_soft = 0.02 from (0:inf);

    // Transconductor, transresistance stage and follower
    parameter real gm = 48.32e-3 from (0:inf);
    parameter real vip3 = 0.4255 from (0:inf);
    parameter real rt = 151.4 from (0:inf);
    parameter real ft = 2.157e9 from (0:inf);
    parameter real af = 0.7304 from (0:inf);
    parameter real fo = 5.690e9 from (0:inf);
    parameter real rout = 1 from (0:inf);
    parameter real vout_dc = 0.550;
    parameter real vdd_nom = 1.2 from (0:inf);
    parameter real idd = 10.34e-3 from [0:inf);

    // Input noise voltage and feedback resistor
    parameter real vn = 0.8418e-9 from [0:inf);
    parameter real rf = 210 from (0:inf);

    real vsup, h2, h1, h0, cg, rg, vg, ix;

    analog begin
        // Decide each code bit smoothly at half the supply
        vsup = V(vdd, vss);
        h2 = 0.5 * (1 + tanh((V(b2, vss) - vsup / 2) / v_soft));
        h1 = 0.5 * (1 + tanh((V(b1, vss) - vsup / 2) / v_soft));
        h0 = 0.5 * (1 + tanh((V(b0, vss) - vsup / 2) / v_soft));
        cg = c0 + c_b2 * h2 + c_b1 * h1 + c_b0 * h0;
        rg = r_in * pow(c0 / cg, r_exp);

        // Input network
        I(rfin, ra) <+ V(rfin, ra) / rg;
        V(ra, rb) <+ white_noise(vn * vn, "input");
        V(rb, g) <+ l_in * ddt(I(rb, g));
        I(g, vss) <+ ddt(cg * V(g, vss));

        // Transconductor
        // The cubic term of tanh(u) = u - u^3/3 puts the two-tone IIP3 at a gate amplitude of vip3.
        vg = V(g, vss);
        ix = gm * (vip3 / 2) * tanh(2 * vg / vip3);

        // Transresistance stage with its pole
        I(y, vss) <+ ix + V(y, vss) / rt + ddt(V(y, vss)) / (`M_TWO_PI * ft * rt);
        I(y, vss) <+ white_noise(4 * `P_K * $temperature / rf, "feedback");

        // Follower with its output pole
        I(o, vss) <+ V(o, vss) - af * V(y, vss) + ddt(V(o, vss)) / (`M_TWO_PI * fo);
        I(out, vss) <+ (V(out, vss) - V(o, vss) - vout_dc * vsup / vdd_nom) / rout;

        // Supply current and capacitance monitor in pF
        I(vdd, vss) <+ idd * vsup / vdd_nom;
        V(cres, vss) <+ cg * 1e12;
    end
endmodule
