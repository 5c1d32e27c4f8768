// viobiq behavioural model: the two-node loop of the core with its output copies

`include "disciplines.vams"

module viobiq(VDD, VSS, EN, IN, BP, LP);
    inout VDD, VSS, EN, IN, BP, LP;
    electrical VDD, VSS, EN, IN, BP, LP;
    electrical A, TIMER, ON, PBP, PLP;

    // Drain current of one device against its gate (M1, LP copy) or source (M2, BP copy) swing:
    // a smooth-onset power law with velocity saturation, fitted to a DC sweep of the open loop.
    analog function real drain;
        input v, beta, v0, theta, width, power;
        real v, beta, v0, theta, width, power, overdrive, x;
        begin
            x = max((v - v0) / width, -60);
            if (x > 40)
                overdrive = width * x;
            else
                overdrive = width * ln(1 + exp(x));
            drain = beta * pow(overdrive, power) / (1 + theta * overdrive);
        end
    endfunction

    // loop, from the open-loop block benches; gb is B's conductance beside M2 and the BP copy
    parameter real gb = 50e-6;
    parameter real ga = 1e-6 from [0:inf);
    parameter real c1 = 280e-15 from (0:inf);
    parameter real c2 = 2e-12 from (0:inf);
    // transcapacitances: B's current for A's slope, and A's for B's (Cgd paths of the loop)
    parameter real cba = 0;
    parameter real cab = 0;

    // M1 against vA, and the LP copy
    parameter real m1_beta = 0.08 from (0:inf);
    parameter real m1_v0 = 0.05;
    parameter real m1_theta = 70 from [0:inf);
    parameter real m1_width = 0.07 from (0:inf);
    parameter real m1_power = 1.4 from [1:3];
    parameter real lp_beta = 0.06 from (0:inf);
    parameter real lp_v0 = 0.05;
    parameter real lp_theta = 70 from [0:inf);
    parameter real lp_width = 0.07 from (0:inf);
    parameter real lp_power = 1.4 from [1:3];

    // M2 and the BP copy against -vB, since both fall as B rises
    parameter real m2_beta = 1.4e-3 from (0:inf);
    parameter real m2_v0 = -0.15;
    parameter real m2_theta = 1 from [0:inf);
    parameter real m2_width = 0.05 from (0:inf);
    parameter real m2_power = 2 from [1:3];
    parameter real bp_beta = 8e-3 from (0:inf);
    parameter real bp_v0 = -0.15;
    parameter real bp_theta = 1 from [0:inf);
    parameter real bp_width = 0.05 from (0:inf);
    parameter real bp_power = 2 from [1:3];

    // output copies: excess delay of each as a pole, quiescent point, output conductance
    parameter real tbp = 0 from [0:inf);
    // the BP cascode's pole slows as its current falls, as the current to the power -bp_gamma
    parameter real bp_gamma = 0 from [0:3];
    parameter real tlp = 0 from [0:inf);
    parameter real vb0 = 0.4;
    parameter real iq = 150e-6 from [0:inf);
    parameter real gout_bp = 1e-6 from [0:inf);
    parameter real gout_lp = 1e-6 from [0:inf);
    parameter real voutsat_bp = 0.1 from (0:inf);
    parameter real voutsat_lp = 0.1 from (0:inf);
    parameter real vbp0 = 1 from (0:inf);
    parameter real vlp0 = 1 from (0:inf);

    // enable: threshold on EN, start delay of the reference, then the bias lines' lag
    parameter real ven = 0.5 from (0:1);
    parameter real ven_width = 0.05 from (0:inf);
    parameter real delay = 50e-9 from (0:inf);
    parameter real tau = 100e-9 from (0:inf);

    // left in power-down
    parameter real goff = 1e-12 from (0:inf);

    real vb, va, target, started, s;
    real i1, ilp, i2, ibp, i1q, ilpq, i2q, ibpq, sat_bp, sat_lp;

    analog begin
        // enable: TIMER rises to 1 in delay after EN, then ON follows with one lag
        target = 0.5 * (1 + tanh((V(EN, VSS) - ven * V(VDD, VSS)) / ven_width));
        I(TIMER) <+ V(TIMER) - 2 * target;
        I(TIMER) <+ delay / ln(2) * ddt(V(TIMER));
        started = target * 0.5 * (1 + tanh((V(TIMER) - 1) / 0.02));
        I(ON) <+ V(ON) - started;
        I(ON) <+ tau * ddt(V(ON));
        s = max(V(ON), 0);

        vb = V(IN, VSS) - vb0;
        va = V(A, VSS);

        // device currents about their own operating points
        i1q = drain(0, m1_beta, m1_v0, m1_theta, m1_width, m1_power);
        ilpq = drain(0, lp_beta, lp_v0, lp_theta, lp_width, lp_power);
        i2q = drain(0, m2_beta, m2_v0, m2_theta, m2_width, m2_power);
        ibpq = drain(0, bp_beta, bp_v0, bp_theta, bp_width, bp_power);
        i1 = drain(va, m1_beta, m1_v0, m1_theta, m1_width, m1_power) - i1q;
        ilp = drain(va, lp_beta, lp_v0, lp_theta, lp_width, lp_power) - ilpq;
        i2 = drain(-vb, m2_beta, m2_v0, m2_theta, m2_width, m2_power) - i2q;
        ibp = drain(-vb, bp_beta, bp_v0, bp_theta, bp_width, bp_power) - ibpq;

        // node B (IN): M2 and the BP copy feed it, M1 draws from it
        I(IN, VSS) <+ c2 * ddt(V(IN, VSS));
        I(IN, VSS) <+ s * (gb * vb + i1 - i2 - ibp);
        I(IN, VSS) <+ cba * ddt(V(A, VSS));
        I(IN, VSS) <+ goff * vb;

        // node A: M2 draws from it
        I(A, VSS) <+ c1 * ddt(V(A, VSS));
        I(A, VSS) <+ ga * va + s * i2;
        I(A, VSS) <+ cab * ddt(V(IN, VSS));
        I(A, VSS) <+ goff * va;

        // each copy's own delay, from its cascode node
        I(PBP) <+ V(PBP) - s * (ibpq + ibp);
        I(PBP) <+ tbp * pow(ibpq / max(V(PBP), 0.1 * ibpq), bp_gamma) * ddt(V(PBP));
        I(PLP) <+ V(PLP) - s * (ilpq + ilp);
        I(PLP) <+ tlp * ddt(V(PLP));

        // outputs sink the laws' currents at their pins' own levels, and let go near VSS
        sat_bp = tanh(max(V(BP, VSS), 0) / voutsat_bp) / tanh(vbp0 / voutsat_bp);
        sat_lp = tanh(max(V(LP, VSS), 0) / voutsat_lp) / tanh(vlp0 / voutsat_lp);
        I(BP, VSS) <+ max(V(PBP), 0) * sat_bp + s * gout_bp * (V(BP, VSS) - vbp0);
        I(LP, VSS) <+ max(V(PLP), 0) * sat_lp + s * gout_lp * (V(LP, VSS) - vlp0);

        // supply of the core and the bias, loads excluded
        I(VDD, VSS) <+ s * iq + goff * V(VDD, VSS);
    end
endmodule
