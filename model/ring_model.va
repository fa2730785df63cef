// Phase-domain ring, divider and prescaler for the behavioural loop model
//
// The ring's frequency is the selected band's quadratic through its points at
// vlo, vmid and vhi, and it is integrated into phase (in cycles). The divider's
// rising edge is the phase crossing a threshold set by the ratios the logic
// writes, as in model/oscillator.va, and clk_mon (VCO/8) is high for four cycles
// of every eight. No VCO cycle is resolved, and a stopped ring (ring_en low)
// holds its phase, so neither output moves.

`include "disciplines.vams"

module furrow_ring(vtune, b0, b1, b2, b3, ring_en, p0, p1, p2, p3, x0, x1, out, mon,
                   phase, finish, start, ratio, flag);
    input vtune, b0, b1, b2, b3, ring_en, p0, p1, p2, p3, x0, x1;
    output out, mon;
    inout phase, finish, start, ratio, flag;
    electrical vtune, b0, b1, b2, b3, ring_en, p0, p1, p2, p3, x0, x1, out, mon, phase, finish, start, ratio, flag;
    electrical next_finish, next_start, next_ratio;

    // bracket and the bands' points
    parameter real vlo = 0.936;
    parameter real vmid = 1.08;
    parameter real vhi = 1.224;
    parameter real flo_0 = 800e6;
    parameter real fmid_0 = 880e6;
    parameter real fhi_0 = 960e6;
    parameter real flo_1 = 770e6;
    parameter real fmid_1 = 847e6;
    parameter real fhi_1 = 924e6;
    parameter real flo_2 = 740e6;
    parameter real fmid_2 = 814e6;
    parameter real fhi_2 = 888e6;
    parameter real flo_3 = 710e6;
    parameter real fmid_3 = 781e6;
    parameter real fhi_3 = 852e6;
    parameter real flo_4 = 680e6;
    parameter real fmid_4 = 748e6;
    parameter real fhi_4 = 816e6;
    parameter real flo_5 = 650e6;
    parameter real fmid_5 = 715e6;
    parameter real fhi_5 = 780e6;
    parameter real flo_6 = 620e6;
    parameter real fmid_6 = 682e6;
    parameter real fhi_6 = 744e6;
    parameter real flo_7 = 590e6;
    parameter real fmid_7 = 649e6;
    parameter real fhi_7 = 708e6;
    parameter real flo_8 = 560e6;
    parameter real fmid_8 = 616e6;
    parameter real fhi_8 = 672e6;
    parameter real flo_9 = 530e6;
    parameter real fmid_9 = 583e6;
    parameter real fhi_9 = 636e6;
    parameter real flo_10 = 500e6;
    parameter real fmid_10 = 550e6;
    parameter real fhi_10 = 600e6;
    parameter real flo_11 = 470e6;
    parameter real fmid_11 = 517e6;
    parameter real fhi_11 = 564e6;
    parameter real flo_12 = 440e6;
    parameter real fmid_12 = 484e6;
    parameter real fhi_12 = 528e6;
    parameter real flo_13 = 410e6;
    parameter real fmid_13 = 451e6;
    parameter real fhi_13 = 492e6;
    parameter real flo_14 = 380e6;
    parameter real fmid_14 = 418e6;
    parameter real fhi_14 = 456e6;
    parameter real flo_15 = 350e6;
    parameter real fmid_15 = 385e6;
    parameter real fhi_15 = 420e6;

    // outputs
    parameter real delay = 0 from [0:1e-9];
    parameter real mon_delay = 0 from [0:1e-9];
    parameter real vdd = 1.8 from (0:inf);
    parameter real width = 0.08 from (0:0.5);
    parameter real mon_width = 0.5 from (0:2);
    parameter real rout = 100 from (0:inf);

    // The divider's output stays high for this many cycles after each edge, as
    // the transistor divider's pulse does.
    parameter real high = 1 from (0.5:4);

    // clk_mon rises where the phase is 2 past a multiple of 8, so the ring's
    // starting phase of 0 sits in its low half.
    parameter real mon_offset = 2;

    // longest step between edges
    parameter real longest = 2.5e-9 from (0:inf);

    // With mon_exact at 0, clk_mon's edges are only kept apart, not placed: steps
    // of 1.5 cycles at most leave at least two points in each half of its period,
    // which is all a counter needs, and save most of the points a long run spends.
    parameter integer mon_exact = 1 from [0:1];

    // The divider's registers count cycles modulo span. Held as whole counts of
    // the phase, they grew past 10^5 in a long run, where ngspice's relative
    // tolerance let a half-loaded register through and the divider lost an edge.
    parameter integer span = 64 from [40:inf);

    integer index;
    real flo, fmid, fhi, lower, upper, clamped, slope_low, slope_high, curvature, slope, f, running;
    real offset, here, word, loading, idle, level, rise, fall, left, step;
    real e, s, m, e2, s2, m2, done, flag_to, past, since, target;
    real here_mon, nearest, distance, next_mon, left_mon, step_mon;

    analog begin
        // band and tuning
        index = (V(b0) > vdd / 2) + 2 * (V(b1) > vdd / 2) + 4 * (V(b2) > vdd / 2) + 8 * (V(b3) > vdd / 2);
        case (index)
            0: begin flo = flo_0; fmid = fmid_0; fhi = fhi_0; end
            1: begin flo = flo_1; fmid = fmid_1; fhi = fhi_1; end
            2: begin flo = flo_2; fmid = fmid_2; fhi = fhi_2; end
            3: begin flo = flo_3; fmid = fmid_3; fhi = fhi_3; end
            4: begin flo = flo_4; fmid = fmid_4; fhi = fhi_4; end
            5: begin flo = flo_5; fmid = fmid_5; fhi = fhi_5; end
            6: begin flo = flo_6; fmid = fmid_6; fhi = fhi_6; end
            7: begin flo = flo_7; fmid = fmid_7; fhi = fhi_7; end
            8: begin flo = flo_8; fmid = fmid_8; fhi = fhi_8; end
            9: begin flo = flo_9; fmid = fmid_9; fhi = fhi_9; end
            10: begin flo = flo_10; fmid = fmid_10; fhi = fhi_10; end
            11: begin flo = flo_11; fmid = fmid_11; fhi = fhi_11; end
            12: begin flo = flo_12; fmid = fmid_12; fhi = fhi_12; end
            13: begin flo = flo_13; fmid = fmid_13; fhi = fhi_13; end
            14: begin flo = flo_14; fmid = fmid_14; fhi = fhi_14; end
            15: begin flo = flo_15; fmid = fmid_15; fhi = fhi_15; end
            default: begin flo = flo_15; fmid = fmid_15; fhi = fhi_15; end
        endcase

        // Past either end of the bracket the curve carries on along its tangent,
        // so a far vtune never reaches the turn of the parabola.
        lower = vlo;
        upper = vhi;
        clamped = V(vtune) < lower ? lower : (V(vtune) > upper ? upper : V(vtune));
        slope_low = (fmid - flo) / (vmid - vlo);
        slope_high = (fhi - fmid) / (vhi - vmid);
        curvature = (slope_high - slope_low) / (vhi - vlo);
        slope = slope_low + curvature * (2 * clamped - vlo - vmid);
        f = flo + slope_low * (clamped - vlo) + curvature * (clamped - vlo) * (clamped - vmid)
            + slope * (V(vtune) - clamped);
        if (f < 1e6)
            f = 1e6;
        running = V(ring_en) > vdd / 2;

        // phase in cycles, set by .ic; the 1 ns scale keeps the currents near 1 A
        I(phase) <+ 1e-9 * ddt(V(phase));
        I(phase) <+ -1e-9 * running * f;

        // registers read as the integers they hold, the edge counts modulo span
        e = floor(V(finish) + 0.5);
        e = e - span * floor(e / span);
        s = floor(V(start) + 0.5);
        s = s - span * floor(s / span);
        m = floor(V(ratio) + 0.5);
        e2 = floor(V(next_finish) + 0.5);
        e2 = e2 - span * floor(e2 / span);
        s2 = floor(V(next_start) + 0.5);
        s2 = s2 - span * floor(s2 / span);
        m2 = floor(V(next_ratio) + 0.5);
        target = e + m - span * floor((e + m) / span);

        word = 4 * pow(2, 2 * (V(x1) > vdd / 2) + (V(x0) > vdd / 2)) + 8 * (V(p3) > vdd / 2)
             + 4 * (V(p2) > vdd / 2) + 2 * (V(p1) > vdd / 2) + (V(p0) > vdd / 2);

        // The divider's edge trails the VCO's edge by delay. The offset uses the
        // band's frequency even while the ring is stopped, or stopping would move it
        // and make an edge of its own.
        offset = delay * f;
        here = V(phase) - offset;

        // signed distances from the next edge and from the last one, in cycles
        past = here - e - span * floor((here - e) / span + 0.5);
        since = here - s - span * floor((here - s) / span + 0.5);

        // Divider registers, counted modulo span. Each is algebraic: it takes its load
        // value while loading and otherwise the whole number nearest its last value, so
        // Newton walks the handshake through inside one time point. Registers with a
        // load time constant cost about 60 time points at every divider edge.
        done = e == e2 && s == s2 && m == m2;
        if (past >= width / 2)
            flag_to = 1;
        else if (done)
            flag_to = 0;
        else
            flag_to = V(flag) > 0.5;
        I(flag) <+ V(flag) - flag_to;

        loading = V(flag) > 0.5;
        idle = !loading && past < -width / 2;
        I(finish) <+ V(finish) - (loading ? e2 : floor(V(finish) + 0.5));
        I(start) <+ V(start) - (loading ? s2 : floor(V(start) + 0.5));
        I(ratio) <+ V(ratio) - (loading ? m2 : floor(V(ratio) + 0.5));
        I(next_finish) <+ V(next_finish) - (idle ? target : floor(V(next_finish) + 0.5));
        I(next_start) <+ V(next_start) - (idle ? e : floor(V(next_start) + 0.5));
        I(next_ratio) <+ V(next_ratio) - (idle ? word : floor(V(next_ratio) + 0.5));

        // divider output
        rise = past / width + 0.5;
        rise = rise < 0 ? 0 : (rise > 1 ? 1 : rise);
        fall = (high - since) / width + 0.5;
        fall = fall < 0 ? 0 : (fall > 1 ? 1 : fall);
        level = loading ? 1 : rise;
        level = fall > level ? fall : level;
        I(out) <+ (V(out) - vdd * level) / rout;

        // clk_mon: the nearest multiple of 4 is a rising threshold when even, a falling one when odd
        here_mon = V(phase) - mon_delay * f - mon_offset;
        nearest = floor(here_mon / 4 + 0.5);
        distance = here_mon - 4 * nearest;
        level = distance / mon_width + 0.5;
        level = nearest - 2 * floor(nearest / 2) > 0.5 ? 1 - level : level;
        level = level < 0 ? 0 : (level > 1 ? 1 : level);
        I(mon) <+ (V(mon) - vdd * level) / rout;

        // Time step: across either output's ramps, otherwise up to the start of the
        // next ramp of either output.
        if (!running)
            $bound_step(longest);
        else begin
            left = (-width - past) / f;
            step = left > width / (3 * f) ? left : width / (3 * f);
            next_mon = 4 * (nearest + (distance >= 0 ? 1 : 0));
            left_mon = (next_mon - mon_width / 2 - here_mon) / f;
            if (mon_exact)
                step_mon = abs(distance) < mon_width / 2 || left_mon < mon_width / (3 * f) ? mon_width / (3 * f) : left_mon;
            else
                step_mon = 1.5 / f;
            step = step < step_mon ? step : step_mon;
            $bound_step(step < longest ? step : longest);
        end
    end
endmodule
