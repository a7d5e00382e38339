// Toubal front-end behavioural model

`include "constants.vams"
`include "disciplines.vams"

module toubal_fe(rfin, lop, lon, gr, ifp, ifn, vdd, vss);
    inout rfin, lop, lon, gr, ifp, ifn, vdd, vss;
    electrical rfin, lop, lon, gr, ifp, ifn, vdd, vss;
    electrical inner, noisy, sec;

    // input network
    // A series lin ahead of rin parallel with cin covers both signs of the input reactance, and a
    // zero value removes its element without changing the topology.
    parameter real rin = 50 from (0:1e5];
    parameter real lin = 0 from [0:1e-6];
    parameter real cin = 0 from [0:1e-9];
    parameter real en = 0 from [0:1e-6];

    // LNA, one gain and cubic term a range
    parameter real a_hg = 10 from (0:1e4];
    parameter real a3_hg = 0 from [-1e6:1e6];
    parameter real a_lg = 2 from (0:1e4];
    parameter real a3_lg = 0 from [-1e6:1e6];

    // mixer and IF loads
    parameter real g_mix = 0.02 from (0:10];
    parameter real b3 = 0 from [-1e6:1e6];
    parameter real v_sw = 0.1 from (0:10];
    parameter real i_dc = 0 from [0:0.1];
    parameter real rl = 430 from (0:1e7];
    parameter real cl = 9e-12 from [0:1e-9];

    real x, sel, gain, cubic, v, i_mix;

    analog begin
        // Load rfin, without noise
        V(rfin, inner) <+ lin*ddt(I(rfin, inner));
        I(inner, vss) <+ V(inner, vss)/rin + cin*ddt(V(inner, vss));

        // Add the input noise to x
        V(noisy, vss) <+ V(rfin, vss) + white_noise(en*en, "en");
        x = V(noisy, vss);

        // Select the range
        sel = 0.5*(1 + tanh((V(gr, vss) - 0.5*V(vdd, vss))/0.02));
        gain = sel*a_hg + (1 - sel)*a_lg;
        cubic = sel*a3_hg + (1 - sel)*a3_lg;

        // Amplify
        V(sec, vss) <+ gain*(x + cubic*x*x*x);
        v = V(sec, vss);

        // Mix, half the current to each side
        i_mix = g_mix*(v + b3*v*v*v)*tanh(V(lop, lon)/v_sw);
        I(ifp, vss) <+ i_dc + 0.5*i_mix;
        I(ifn, vss) <+ i_dc - 0.5*i_mix;

        // Load each IF side to vdd
        I(vdd, ifp) <+ V(vdd, ifp)/rl + cl*ddt(V(vdd, ifp));
        I(vdd, ifn) <+ V(vdd, ifn)/rl + cl*ddt(V(vdd, ifn));
    end
endmodule
