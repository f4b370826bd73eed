// Trimmable mixer, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module mixer_model(rfp, rfn, lo, ifp, ifn);
    inout rfp, rfn, lo, ifp, ifn;
    electrical rfp, rfn, lo, ifp, ifn;
    electrical cm2;

    // Transconductor
    parameter real gm = 8.5m from (0:inf);
    parameter real alpha2 = 0.04;
    parameter real alpha3 = 0.0;
    parameter real it = 2m from [0:inf);
    (* type="instance" *) parameter real dgm = 0.0;
    parameter real rin = 25 from (0:inf);

    // Common-mode path of the second-order current
    parameter real fim2 = 3M from (0:inf);
    parameter real phi2 = 0.0 from (-90:90);
    parameter real fpole = 300M from (0:inf);

    // Switching quad
    parameter real alo = 0.4 from (0:inf);
    (* type="instance" *) parameter real dvbe_p = 0.0;
    (* type="instance" *) parameter real dvbe_n = 0.0;

    // Device temperature of the switches, in degrees Celsius
    parameter real temp_c = 27 from (-273.15:inf);

    // Loads
    parameter real rl = 700 from (0:inf);
    (* type="instance" *) parameter real dr = 0.0;
    (* type="instance" *) parameter real trim = 0.0;

    real v, odd, w, tau_p, tau_z, k2, g_p, g_n, i_p, i_n;
    real vt, f1, f3, i_ifp, i_ifn, r_p, r_n;

    analog begin
        // Pole and zero that give the second-order current its phase at fim2
        tau_p = 1.0/(2*`M_PI*fpole);
        tau_z = tan(phi2*`M_PI/180 + atan(2*`M_PI*fim2*tau_p))/(2*`M_PI*fim2);
        k2 = sqrt((1 + pow(2*`M_PI*fim2*tau_p, 2))/(1 + pow(2*`M_PI*fim2*tau_z, 2)));

        // Input termination
        I(rfp) <+ V(rfp)/rin;
        I(rfn) <+ V(rfn)/rin;

        // Transconductor, i = gm (v + alpha2 v^2 + alpha3 v^3) on each side
        v = V(rfp, rfn);
        odd = v + alpha3*v*v*v;
        I(cm2) <+ V(cm2) + tau_p*ddt(V(cm2)) - k2*(v*v + tau_z*ddt(v*v));
        w = V(cm2);
        g_p = gm*(1 + dgm)/2;
        g_n = gm*(1 - dgm)/2;
        i_p = it/2 + g_p*(odd + alpha2*w);
        i_n = it/2 + g_n*(-odd + alpha2*w);

        // Switch pairs, each a tanh with its own VBE offset
        vt = `P_K*(temp_c + 273.15)/`P_Q;
        f1 = 0.5*(1 + tanh((alo*V(lo) + dvbe_p)/(2*vt)));
        f3 = 0.5*(1 + tanh((-alo*V(lo) + dvbe_n)/(2*vt)));
        i_ifp = f1*i_p + f3*i_n;
        i_ifn = (1 - f1)*i_p + (1 - f3)*i_n;

        // Loads with their mismatch and the trim
        r_p = rl*(1 + dr/2 + trim);
        r_n = rl*(1 - dr/2);
        I(ifp) <+ V(ifp)/r_p + i_ifp;
        I(ifn) <+ V(ifn)/r_n + i_ifn;
    end
endmodule
