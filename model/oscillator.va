// Phase-domain oscillator and divider for the loop model
//
// The oscillator integrates its fitted frequency into phase (in cycles) and the
// divider's rising edge is the phase crossing a threshold, so no VCO cycle is
// ever resolved. The threshold and the ratios live on nodes, loaded by a fast
// relaxation after each edge, because OpenVAF keeps no variable from one time
// point to the next. A word on p and x is sampled at the next edge and sets the
// division after that one, as in the transistor divider.

`include "disciplines.vams"

module furrow_oscillator(vctrl, p0, p1, p2, p3, x0, x1, out, phase, finish, start, ratio, flag);
    input vctrl, p0, p1, p2, p3, x0, x1;
    output out;
    inout phase, finish, start, ratio, flag;
    electrical vctrl, p0, p1, p2, p3, x0, x1, out, phase, finish, start, ratio, flag;
    electrical next_finish, next_start, next_ratio;

    // tuning quadratic of the band
    parameter real fmid = 800e6;
    parameter real slope = 1.5e9;
    parameter real bend = 0;
    parameter real vmid = 1.08;

    // divider output
    parameter real delay = 0 from [0:1e-9];
    parameter real vdd = 1.8 from (0:inf);
    parameter real width = 0.08 from (0:0.5);
    parameter real rout = 100 from (0:inf);

    // The output stays high for this many cycles after each edge, as the transistor
    // divider's pulse does. A square output falls together with the reference and
    // can set the phase detector's down flop, so it is not used.
    parameter real high = 1 from (0.5:4);

    // register load time; the flag moves at half that rate
    parameter real tau = 25e-12 from (0:inf);

    // The integration error grows with the step squared where vctrl bends the
    // frequency, so steps between edges are held under this.
    parameter real longest = 2.5e-9 from (0:inf);

    real v, f, offset, here, word, loading, idle, busy, level, rise, fall, drop, left;
    real e, s, m, e2, s2, m2, done, flag_to;

    analog begin
        v = V(vctrl) - vmid;
        f = fmid + slope * v + bend * v * v;
        if (f < 1e6)
            f = 1e6;

        // phase in cycles, set by .ic; the 1 ns scale keeps the currents near 1 A
        I(phase) <+ 1e-9 * ddt(V(phase));
        I(phase) <+ -1e-9 * f;

        // registers read as the integers they hold
        e = floor(V(finish) + 0.5);
        s = floor(V(start) + 0.5);
        m = floor(V(ratio) + 0.5);
        e2 = floor(V(next_finish) + 0.5);
        s2 = floor(V(next_start) + 0.5);
        m2 = floor(V(next_ratio) + 0.5);

        word = 4 * pow(2, 2 * (V(x1) > vdd / 2) + (V(x0) > vdd / 2)) + 8 * (V(p3) > vdd / 2)
             + 4 * (V(p2) > vdd / 2) + 2 * (V(p1) > vdd / 2) + (V(p0) > vdd / 2);

        // the output edge trails the VCO's edge by delay
        offset = delay * f;
        here = V(phase) - offset;

        // flag: set at the top of the rising ramp, cleared once the registers hold their next values
        done = e == e2 && s == s2 && m == m2;
        if (here >= e + width / 2)
            flag_to = 1;
        else if (done)
            flag_to = 0;
        else
            flag_to = V(flag) > 0.25;
        I(flag) <+ 2 * tau * ddt(V(flag)) + V(flag) - flag_to;

        // Registers load from the shadows while the flag is up and shadows follow
        // until the output's rising ramp begins. Both are bare capacitors otherwise,
        // because a hold that pulls to the nearest integer can settle half way.
        // The flag's threshold sits low, so a flag that starts to fall in the step
        // where the registers arrive never stops a load early.
        loading = V(flag) > 0.25;
        idle = !loading && here < e - width / 2;
        I(finish) <+ tau * ddt(V(finish)) + loading * (V(finish) - e2);
        I(start) <+ tau * ddt(V(start)) + loading * (V(start) - s2);
        I(ratio) <+ tau * ddt(V(ratio)) + loading * (V(ratio) - m2);
        I(next_finish) <+ tau * ddt(V(next_finish)) + idle * (V(next_finish) - (e + m));
        I(next_start) <+ tau * ddt(V(next_start)) + idle * (V(next_start) - e);
        I(next_ratio) <+ tau * ddt(V(next_ratio)) + idle * (V(next_ratio) - word);

        // output: ramps of width cycles centred on the edge and high cycles later
        drop = s + high;
        rise = (here - e) / width + 0.5;
        rise = rise < 0 ? 0 : (rise > 1 ? 1 : rise);
        fall = (drop - here) / width + 0.5;
        fall = fall < 0 ? 0 : (fall > 1 ? 1 : fall);
        level = loading ? 1 : rise;
        level = fall > level ? fall : level;
        I(out) <+ (V(out) - vdd * level) / rout;

        // Time step: short while a register moves, and short across the rising
        // ramp, whose centre is the edge; the falling edge needs no accuracy.
        busy = V(flag) > 0.05 && V(flag) < 0.95 || loading
            || idle && (abs(V(next_finish) - e - m) > 0.01 || abs(V(next_start) - e) > 0.01
                        || abs(V(next_ratio) - word) > 0.01);
        if (busy)
            $bound_step(tau);
        else begin
            left = (e - width - here) / f;
            left = left < longest ? left : longest;
            $bound_step(left > width / (3 * f) ? left : width / (3 * f));
        end
    end
endmodule
