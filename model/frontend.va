// anise-downmix behavioural model: LNA, mixer and IF follower
`include "disciplines.vams"
`include "constants.vams"

// LNA: y = a1 x + a3 x^3 behind the input resistance, out through one pole
module anise_lna(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;

    (* type="instance" *) parameter real rin = 100 from (0:inf);
    (* type="instance" *) parameter real a1 = 6.0;
    (* type="instance" *) parameter real a3 = 0.0;
    (* type="instance" *) parameter real rout = 100 from (0:inf);
    (* type="instance" *) parameter real fpole = 10e9 from (0:inf);

    real x, y, cout;

    analog begin
        x = V(in_p, in_n);
        y = a1 * x + a3 * x * x * x;
        cout = 1 / (`M_TWO_PI * fpole * rout);

        I(in_p, in_n) <+ x / rin;

        // each side sources half the swing through rout into cout
        I(out_p) <+ (V(out_p) - y / 2) / rout + ddt(cout * V(out_p));
        I(out_n) <+ (V(out_n) + y / 2) / rout + ddt(cout * V(out_n));
    end
endmodule

// Mixer: the RF pair's current i = gm1 v + gm3 v^3 a side, limited at the
// switch current, commutated by the LO and delivered with the share eta into
// the loads, which form one pole
module anise_mixer(in_p, in_n, lo_p, lo_n, out_p, out_n);
    inout in_p, in_n, lo_p, lo_n, out_p, out_n;
    electrical in_p, in_n, lo_p, lo_n, out_p, out_n;

    (* type="instance" *) parameter real gm1 = 5e-3 from (0:inf);
    (* type="instance" *) parameter real gm3 = 0.0;
    (* type="instance" *) parameter real isw = 0.5e-3 from (0:inf);
    (* type="instance" *) parameter real eta = 1.0 from (0:inf);
    (* type="instance" *) parameter real rload = 700 from (0:inf);
    (* type="instance" *) parameter real fpole = 300e6 from (0:inf);
    (* type="instance" *) parameter real vsharp = 10e-3 from (0:inf);

    real v, i, ratio, limited, commutation, cload;

    analog begin
        v = V(in_p, in_n);
        i = gm1 * v + gm3 * v * v * v;

        // Eighth-order knee: flat to 0.1% up to half the switch current, so
        // the limit adds no third-order term below the cutoff.
        ratio = (i / isw) * (i / isw);
        limited = i / pow(1 + ratio * ratio * ratio * ratio, 0.125);

        commutation = tanh(V(lo_p, lo_n) / vsharp);
        cload = 1 / (`M_TWO_PI * fpole * rload);

        I(out_p) <+ V(out_p) / rload + ddt(cload * V(out_p)) + eta * limited * commutation;
        I(out_n) <+ V(out_n) / rload + ddt(cload * V(out_n)) - eta * limited * commutation;
    end
endmodule

// IF follower: a voltage gain a side into the IF load
module anise_follower(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;

    (* type="instance" *) parameter real gain = 0.85;
    (* type="instance" *) parameter real rout = 10 from (0:inf);

    analog begin
        I(out_p) <+ (V(out_p) - gain * V(in_p)) / rout;
        I(out_n) <+ (V(out_n) - gain * V(in_n)) / rout;
    end
endmodule
