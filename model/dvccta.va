// DVCCTA behavioural model
`include "disciplines.vams"

module dvccta_va(y1, y2, x, xs, ref, z, o, vcm, ibx, ibo, ibo0, ibo1, ibo2, ibo3, vdd, vss);
    inout y1, y2, x, xs, ref, z, o, vcm, ibx, ibo, ibo0, ibo1, ibo2, ibo3, vdd, vss;
    electrical y1, y2, x, xs, ref, z, o, vcm, ibx, ibo, ibo0, ibo1, ibo2, ibo3, vdd, vss;

    // X terminal: offset, tracking gains, and the DDA curvature up to fifth order
    parameter real vx0 = 0.0;
    parameter real beta1 = 1.0 from (0:inf);
    parameter real beta2 = 1.0 from (0:inf);
    parameter real b2 = 0.0;
    parameter real b3 = 0.0;
    parameter real b4 = 0.0;
    parameter real b5 = 0.0;
    parameter real vd_span = 0.3 from (0:inf);
    parameter real rx = 10.0 from (0:inf);
    parameter real tau_x = 0.0 from [0:inf);

    // Z terminal: inverting copy of the X current
    parameter real iz0 = 0.0;
    parameter real alpha = 1.0 from (0:inf);
    parameter real a2 = 0.0;
    parameter real a3 = 0.0;
    parameter real a4 = 0.0;
    parameter real a5 = 0.0;
    parameter real ix_span = 50e-6 from (0:inf);
    parameter real rz = 1e7 from (0:inf);
    parameter real cz = 0.0 from [0:inf);
    parameter real tau_z = 0.0 from [0:inf);

    // O terminal: OTA driven by Z against vcm
    parameter real io0 = 0.0;
    parameter real gm = 100e-6 from (0:inf);
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real g4 = 0.0;
    parameter real g5 = 0.0;
    parameter real vi_span = 0.3 from (0:inf);
    parameter real ro = 1e7 from (0:inf);
    parameter real co = 0.0 from [0:inf);
    parameter real tau_o = 0.0 from [0:inf);

    // inputs and bias pins
    parameter real cy = 0.0 from [0:inf);
    parameter real cxs = 0.0 from [0:inf);
    parameter real rbx = 1e5 from (0:inf);
    parameter real rbo = 1e5 from (0:inf); // every OTA bias line has the same diode

    // rail guard on the X, Z and O currents
    parameter real rail_margin = 0.05 from (0:inf);
    parameter real rail_width = 0.01 from (0:inf);

    // Each internal node lags its drive by one time constant, on a 1 S scale.
    electrical follow, copy, drive;

    real u, target, ix, iz, vi, io;

    // Without it the model has no supply, and an operating point can settle with bp
    // under vss, where the mode switches' junctions hold it. The guard only acts
    // within about 0.1 V of a rail.
    // Curvature terms of a transfer over its fitted span, and the tangent beyond it
    // from the end of the span.
    analog function real bend;
        input w, span, c2, c3, c4, c5;
        real w, span, c2, c3, c4, c5, rim, value, slope;
        begin
            rim = w;
            if (rim > span) rim = span;
            if (rim < -span) rim = -span;
            value = c2 * rim * rim + c3 * rim * rim * rim
                    + c4 * rim * rim * rim * rim + c5 * rim * rim * rim * rim * rim;
            slope = 2.0 * c2 * rim + 3.0 * c3 * rim * rim
                    + 4.0 * c4 * rim * rim * rim + 5.0 * c5 * rim * rim * rim * rim;
            bend = value + (w - rim) * slope;
        end
    endfunction

    analog function real inside;
        input v, low, high, margin, width;
        real v, low, high, margin, width, under, over;
        begin
            under = (low + margin - v) / width;
            over = (v - high + margin) / width;
            if (under > 40.0) under = 40.0;
            if (over > 40.0) over = 40.0;
            inside = 1.0 / (1.0 + exp(under)) / (1.0 + exp(over));
        end
    endfunction

    analog begin
        // X follows beta1 Y1 - beta2 Y2 about vcm, on top of ref
        u = beta1 * V(y1, vcm) - beta2 * V(y2, vcm);
        target = V(ref, vss) + vx0 + u + bend(u, vd_span, b2, b3, b4, b5);
        I(follow) <+ V(follow) - target;
        I(follow) <+ ddt(tau_x * V(follow));
        ix = (V(follow) - V(xs, vss)) / rx
             * inside(V(x), V(vss), V(vdd), rail_margin, rail_width);
        I(x, vss) <+ -ix;

        // Z sinks alpha times the X current
        iz = iz0 + alpha * ix + bend(ix, ix_span, a2, a3, a4, a5);
        I(copy) <+ V(copy) - iz;
        I(copy) <+ ddt(tau_z * V(copy));
        I(z, vss) <+ V(copy) * inside(V(z), V(vss), V(vdd), rail_margin, rail_width);
        I(z, vss) <+ V(z, vcm) / rz;
        I(z, vss) <+ cz * ddt(V(z, vss));

        // O sources gm times Z against vcm
        vi = V(z, vcm);
        io = io0 + gm * vi + bend(vi, vi_span, g2, g3, g4, g5);
        I(drive) <+ V(drive) - io;
        I(drive) <+ ddt(tau_o * V(drive));
        I(o, vss) <+ -V(drive) * inside(V(o), V(vss), V(vdd), rail_margin, rail_width);
        I(o, vss) <+ V(o, vcm) / ro;
        I(o, vss) <+ co * ddt(V(o, vss));

        // input capacitance and the bias pins' DC load
        I(y1, vss) <+ cy * ddt(V(y1, vss));
        I(y2, vss) <+ cy * ddt(V(y2, vss));
        I(xs, vss) <+ cxs * ddt(V(xs, vss));
        I(ibx, vss) <+ V(ibx, vss) / rbx;
        I(ibo, vss) <+ V(ibo, vss) / rbo;
        I(ibo0, vss) <+ V(ibo0, vss) / rbo;
        I(ibo1, vss) <+ V(ibo1, vss) / rbo;
        I(ibo2, vss) <+ V(ibo2, vss) / rbo;
        I(ibo3, vss) <+ V(ibo3, vss) / rbo;
    end
endmodule
