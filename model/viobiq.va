// viobiq behavioural model: the two-node loop of the core with its output copies

`include "disciplines.vams"

module viobiq(VDD, VSS, EN, IN, BP, LP);
    inout VDD, VSS, EN, IN, BP, LP;
    electrical VDD, VSS, EN, IN, BP, LP;
    electrical A, ON;

    // loop, from the open-loop block benches
    parameter real gm1 = 1.6e-3 from (0:inf);
    parameter real gs2 = 0.5e-3 from (0:inf);
    parameter real gb = 3.0e-3 from (0:inf);
    parameter real ga = 1e-6 from [0:inf);
    parameter real c1 = 280e-15 from (0:inf);
    parameter real c2 = 3.2e-12 from (0:inf);
    // transcapacitances: B's current for A's slope, and A's for B's (Cgd paths of the loop)
    parameter real cba = 0;
    parameter real cab = 0;

    // output copies and quiescent point
    parameter real k = 4.0 from (0:inf);
    parameter real m = 0.75 from (0:inf);
    parameter real vb0 = 0.4;
    parameter real ibp0 = 120e-6 from [0:inf);
    parameter real ilp0 = 120e-6 from [0:inf);
    parameter real iq = 150e-6 from [0:inf);
    parameter real gout = 1e-6 from [0:inf);

    // large signal: compression current and second-order term of the common-gate pair
    parameter real ic = 1e-3 from (0:inf);
    parameter real a2 = 0 from [0:inf);

    // enable
    parameter real tau = 100e-9 from (0:inf);
    parameter real ven = 0.5 from (0:1);
    parameter real ven_width = 0.05 from (0:inf);

    // left in power-down
    parameter real goff = 1e-12 from (0:inf);
    parameter real voutsat = 0.1 from (0:inf);

    real s, vb, va, x, ipair, sat_bp, sat_lp, target;

    analog begin
        // enable state: a first-order lag on a smooth threshold of EN
        target = 0.5 * (1 + tanh((V(EN, VSS) - ven * V(VDD, VSS)) / ven_width));
        I(ON) <+ V(ON) - target;
        I(ON) <+ tau * ddt(V(ON));
        s = max(V(ON), 0);

        vb = V(IN, VSS) - vb0;
        va = V(A, VSS);

        // pair current: gs2 vb compressed, with its second-order bend
        x = gs2 * vb;
        ipair = ic * tanh(x / ic) + a2 * x * x;

        // node B (IN)
        I(IN, VSS) <+ c2 * ddt(V(IN, VSS));
        I(IN, VSS) <+ s * ((gb - (1 + k) * gs2) * vb + (1 + k) * ipair + gm1 * va);
        I(IN, VSS) <+ cba * ddt(V(A, VSS));
        I(IN, VSS) <+ goff * vb;

        // node A
        I(A, VSS) <+ c1 * ddt(V(A, VSS));
        I(A, VSS) <+ ga * va - s * ipair;
        I(A, VSS) <+ cab * ddt(V(IN, VSS));
        I(A, VSS) <+ goff * va;

        // outputs sink current, and let go as their pins near VSS
        sat_bp = tanh(max(V(BP, VSS), 0) / voutsat);
        sat_lp = tanh(max(V(LP, VSS), 0) / voutsat);
        I(BP, VSS) <+ s * (ibp0 - k * ipair) * sat_bp + gout * V(BP, VSS);
        I(LP, VSS) <+ s * (ilp0 + m * gm1 * va) * sat_lp + gout * V(LP, VSS);

        // supply of the core and the bias, loads excluded
        I(VDD, VSS) <+ s * iq + goff * V(VDD, VSS);
    end
endmodule
