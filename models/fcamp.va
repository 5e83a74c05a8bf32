`include "constants.vams"
`include "disciplines.vams"

// gain in dB as straight lines in output voltage between the points, so the output conductance
// gm / gain integrates segment by segment in closed form
`define LN10_20 0.11512925464970229

module fcamp_va(vdd, vss, inp, inn, out, ibias, pd);
    inout vdd, vss, inp, inn, out, ibias, pd;
    electrical vdd, vss, inp, inn, out, ibias, pd;
    electrical x, wake;

    // gain curve: mid supply, points above vss (lo) and below vdd (hi), swing ends
    parameter real mid_db = 110;
    parameter real lo1_v = 1.5;
    parameter real lo1_db = 80;
    parameter real lo2_v = 1.0;
    parameter real lo2_db = 75;
    parameter real lo3_v = 0.5;
    parameter real lo3_db = 63;
    parameter real lo_end_v = 0.3;
    parameter real hi1_v = 1.5;
    parameter real hi1_db = 100;
    parameter real hi2_v = 1.0;
    parameter real hi2_db = 72;
    parameter real hi3_v = 0.5;
    parameter real hi3_db = 61;
    parameter real hi_end_v = 0.3;
    parameter real end_db = 40;
    parameter real floor_db = -20;

    // small signal, slew and headroom
    parameter real gm = 1e-3 from (0:inf);
    parameter real fp2 = 50e6 from (0:inf);
    parameter real isrc = 170e-6 from (0:inf);
    parameter real isnk = 130e-6 from (0:inf);
    parameter real lo_head = 0.05 from (0:inf);
    parameter real hi_head = 0.05 from (0:inf);

    // input common mode
    parameter real vcm_lo = 1.5;
    parameter real vcm_hi = 3.5;
    parameter real vcm_nom = 2.5;
    parameter real gm_slope = 0;
    parameter real vcm_fade = 0.25 from (0:inf);
    (*type="instance"*) parameter real vos = 0;

    // supply, bias pin and power-down
    parameter real iq = 0.46e-3 from [0:inf);
    parameter real ipd = 0 from [0:inf);
    parameter real ibias_nom = 10e-6 from (0:inf);
    parameter real vbias = 0.9 from (0:inf);
    parameter real tdelay = 0.5e-6 from (0:inf);
    parameter real goff = 1e-12 from (0:inf);

    real k, ln2, mid, vo, vdd_v, vcm, vid, outside, window, gm_cm, u, i1;
    real ix, ix_up, ix_down, head_up, head_down, drive, inet, inet_up, inet_down;
    real lo_slope, hi_slope, on_target, on, rx, cx, cw, rw, eps;

    // integral of 10^(-g/20) from xa to c, g linear from ga at xa with slope m (dB/V)
    analog function real seg;
        input xa, ga, m, c;
        real xa, ga, m, c;
        real a;
        begin
            a = `LN10_20 * m * (c - xa);
            if (abs(a) < 1e-9)
                seg = exp(-`LN10_20 * ga) * (c - xa);
            else
                seg = exp(-`LN10_20 * ga) * (1 - exp(-a)) / (`LN10_20 * m);
        end
    endfunction

    // the part of segment xa..xb (gains ga, gb) that lies below v
    analog function real part;
        input xa, ga, xb, gb, v;
        real xa, ga, xb, gb, v;
        real c;
        begin
            c = min(max(v, xa), xb);
            part = seg(xa, ga, (gb - ga) / (xb - xa), c);
        end
    endfunction

    // beyond a swing end the last segment's slope goes on, down to floor_db, then stays there;
    // the integral from the end outward by the distance d (slope m > 0 in dB per volt outward)
    analog function real tail;
        input g0, m, lowest, d;
        real g0, m, lowest, d;
        real reach;
        begin
            reach = (g0 - lowest) / m;
            if (d <= reach)
                tail = seg(0, g0, -m, d);
            else
                tail = seg(0, g0, -m, reach) + (d - reach) * exp(-`LN10_20 * lowest);
        end
    endfunction

    // running integral of 1 / gain from the low swing end up to v
    analog function real area;
        input v, top, mid, lo_slope, hi_slope;
        real v, top, mid, lo_slope, hi_slope;
        begin
            area = -tail(end_db, lo_slope, floor_db, max(lo_end_v - v, 0))
                + part(lo_end_v, end_db, lo3_v, lo3_db, v)
                + part(lo3_v, lo3_db, lo2_v, lo2_db, v)
                + part(lo2_v, lo2_db, lo1_v, lo1_db, v)
                + part(lo1_v, lo1_db, mid, mid_db, v)
                + part(mid, mid_db, top - hi1_v, hi1_db, v)
                + part(top - hi1_v, hi1_db, top - hi2_v, hi2_db, v)
                + part(top - hi2_v, hi2_db, top - hi3_v, hi3_db, v)
                + part(top - hi3_v, hi3_db, top - hi_end_v, end_db, v)
                + tail(end_db, hi_slope, floor_db, max(v - (top - hi_end_v), 0));
        end
    endfunction

    analog begin
        k = `LN10_20;
        ln2 = ln(2.0);
        eps = 1e-9;
        rx = 1e5;
        cx = 1 / (`M_TWO_PI * fp2 * rx);
        cw = 1e-12;
        rw = tdelay / ln2 / cw;

        vdd_v = V(vdd, vss);
        vo = V(out, vss);
        mid = vdd_v / 2;
        lo_slope = (lo3_db - end_db) / (lo3_v - lo_end_v);
        hi_slope = (hi3_db - end_db) / (hi3_v - hi_end_v);

        // power-down: pd high turns the amplifier off; it wakes tdelay after pd falls
        on_target = 0.5 * (1 - tanh((V(pd, vss) - mid) / 0.1));
        I(wake, vss) <+ (V(wake, vss) - on_target) / rw + ddt(cw * V(wake, vss));
        on = 0.5 * (1 + tanh((V(wake, vss) - 0.5) / 0.005));

        // input pair: transconductance over the common mode, fading outside vcm_lo..vcm_hi; the
        // range is left only when both inputs are past one end, because a follower's large step
        // spreads them far apart for a while and the conducting side alone sets the tail
        vcm = min(max((V(inp, vss) + V(inn, vss)) / 2, vcm_lo), vcm_hi);
        outside = max(vcm_lo - max(V(inp, vss), V(inn, vss)), 0) + max(min(V(inp, vss), V(inn, vss)) - vcm_hi, 0);
        window = exp(-pow(outside / vcm_fade, 2));
        gm_cm = gm * (1 + gm_slope * (vcm - vcm_nom)) * window;
        vid = V(inp, inn) + vos;
        u = gm_cm * vid;
        if (u > 0)
            i1 = isrc * window * tanh(u / (isrc * window));
        else
            i1 = isnk * window * tanh(u / (isnk * window));

        // second pole on the folded current
        I(x, vss) <+ V(x, vss) / rx - i1 + ddt(cx * V(x, vss));
        ix = V(x, vss) / rx;

        // output stage: each source loses its current as the output nears its rail
        ix_up = (ix + sqrt(ix * ix + eps * eps) - eps) / 2;
        ix_down = ix - ix_up;
        head_up = 1 - exp(-max(vdd_v - vo, 0) / hi_head);
        head_down = 1 - exp(-max(vo, 0) / lo_head);
        drive = ix_up * head_up + ix_down * head_down;
        inet = on * (drive - gm * (area(vo, vdd_v, mid, lo_slope, hi_slope)
            - area(mid, vdd_v, mid, lo_slope, hi_slope)));
        inet_up = (inet + sqrt(inet * inet + eps * eps) - eps) / 2;
        inet_down = inet - inet_up;
        I(vdd, out) <+ inet_up;
        I(out, vss) <+ -inet_down;
        I(out, vss) <+ goff * vo;

        // supply and bias pin
        I(vdd, vss) <+ on * iq + (1 - on) * ipd;
        I(ibias, vss) <+ V(ibias, vss) * (on * ibias_nom / vbias + goff * 1e-3);
    end
endmodule
