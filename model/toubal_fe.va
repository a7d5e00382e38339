// Toubal front-end behavioural model

`include "constants.vams"
`include "disciplines.vams"

module toubal_fe(rfin, loip, loqp, loin, loqn, gr, byp, ifip, ifin, ifqp, ifqn, vdd, vss);
    inout rfin, loip, loqp, loin, loqn, gr, byp, ifip, ifin, ifqp, ifqn, vdd, vss;
    electrical rfin, loip, loqp, loin, loqn, gr, byp, ifip, ifin, ifqp, ifqn, vdd, vss;
    electrical inner, noisy, sec;

    // input network
    // A series lin ahead of rin parallel with cin covers both signs of the input reactance, and a
    // zero value removes its element without changing the topology.
    parameter real rin = 50 from (0:1e5];
    parameter real lin = 0 from [0:1e-6];
    parameter real cin = 0 from [0:1e-9];

    // input noise, one a range
    parameter real en_hg = 0 from [0:1e-6];
    parameter real en_lg = 0 from [0:1e-6];
    parameter real en_byp = 0 from [0:1e-6];

    // LNA, one gain and cubic term a range
    parameter real a_hg = 10 from (0:1e4];
    parameter real a3_hg = 0 from [-1e6:1e6];
    parameter real a_lg = 2 from (0:1e4];
    parameter real a3_lg = 0 from [-1e6:1e6];
    parameter real a_byp = 0.3 from (0:1e4];
    parameter real a3_byp = 0 from [-1e6:1e6];

    // mixer, switching and IF loads
    parameter real g_mix = 0.02 from (0:10];
    parameter real b3 = 0 from [-1e6:1e6];
    parameter real v_th = 0.4 from (0:10];
    parameter real v_sw = 0.1 from (0:10];
    parameter real i_dc = 0 from [0:0.1];
    parameter real rl = 860 from (0:1e7];
    parameter real cl = 4.5e-12 from [0:1e-9];
    parameter real in_if = 0 from [0:1e-6];

    real x, sel, bypass, gain, cubic, en, v, i_rf, s_ip, s_qp, s_in, s_qn;

    analog begin
        // Load rfin, without noise
        V(rfin, inner) <+ lin*ddt(I(rfin, inner));
        I(inner, vss) <+ V(inner, vss)/rin + cin*ddt(V(inner, vss));

        // Select the range
        // byp high overrides gr, with the same smooth blend
        sel = 0.5*(1 + tanh((V(gr, vss) - 0.5*V(vdd, vss))/0.02));
        bypass = 0.5*(1 + tanh((V(byp, vss) - 0.5*V(vdd, vss))/0.02));
        gain = bypass*a_byp + (1 - bypass)*(sel*a_hg + (1 - sel)*a_lg);
        cubic = bypass*a3_byp + (1 - bypass)*(sel*a3_hg + (1 - sel)*a3_lg);
        en = bypass*en_byp + (1 - bypass)*(sel*en_hg + (1 - sel)*en_lg);

        // Add the input noise to x
        V(noisy, vss) <+ V(rfin, vss) + white_noise(en*en, "en");
        x = V(noisy, vss);

        // Amplify
        V(sec, vss) <+ gain*(x + cubic*x*x*x);
        v = V(sec, vss);
        i_rf = g_mix*(v + b3*v*v*v);

        // Switch each phase against the crossing level
        s_ip = 0.5*(1 + tanh((V(loip, vss) - v_th)/v_sw));
        s_qp = 0.5*(1 + tanh((V(loqp, vss) - v_th)/v_sw));
        s_in = 0.5*(1 + tanh((V(loin, vss) - v_th)/v_sw));
        s_qn = 0.5*(1 + tanh((V(loqn, vss) - v_th)/v_sw));

        // Mix into I and Q, half the current to each side
        I(ifip, vss) <+ i_dc + 0.5*i_rf*(s_ip - s_in);
        I(ifin, vss) <+ i_dc - 0.5*i_rf*(s_ip - s_in);
        I(ifqp, vss) <+ i_dc + 0.5*i_rf*(s_qp - s_qn);
        I(ifqn, vss) <+ i_dc - 0.5*i_rf*(s_qp - s_qn);

        // Load each IF output to vdd
        I(vdd, ifip) <+ V(vdd, ifip)/rl + cl*ddt(V(vdd, ifip));
        I(vdd, ifin) <+ V(vdd, ifin)/rl + cl*ddt(V(vdd, ifin));
        I(vdd, ifqp) <+ V(vdd, ifqp)/rl + cl*ddt(V(vdd, ifqp));
        I(vdd, ifqn) <+ V(vdd, ifqn)/rl + cl*ddt(V(vdd, ifqn));

        // Add the mixer and load noise at each output
        I(vdd, ifip) <+ white_noise(in_if*in_if, "in_ifip");
        I(vdd, ifin) <+ white_noise(in_if*in_if, "in_ifin");
        I(vdd, ifqp) <+ white_noise(in_if*in_if, "in_ifqp");
        I(vdd, ifqn) <+ white_noise(in_if*in_if, "in_ifqn");
    end
endmodule
