`include "disciplines.vams"
`include "constants.vams"

module major_ring(vctrl, band0, band1, band2, n0, n1, n2, n3, n4, n5, n6, n7, vdd, vss);
    inout vctrl, band0, band1, band2, n0, n1, n2, n3, n4, n5, n6, n7, vdd, vss;
    electrical vctrl, band0, band1, band2, n0, n1, n2, n3, n4, n5, n6, n7, vdd, vss;

    // theta = 2 pi fgrid t + psi, with psi held as the unit vector (x, y): the solver then
    // integrates only the slow difference f - fgrid, so neither a growing phase state nor the
    // frequency warping of trap integration at 4 GHz enters the result
    electrical x, y;

    // tuning of each band: f = c0 + c1 d + c2 d^2 + c3 d^3 with d = vctrl - vmid, fitted on the ring bench
    parameter real vmid = 0.35;
    parameter real vlow = 0.2;
    parameter real vhigh = 0.5;
    parameter real c0_0 = 6.0e9;
    parameter real c1_0 = 4.0e9;
    parameter real c2_0 = 0;
    parameter real c3_0 = 0;
    parameter real c0_1 = 5.3e9;
    parameter real c1_1 = 3.6e9;
    parameter real c2_1 = 0;
    parameter real c3_1 = 0;
    parameter real c0_2 = 4.7e9;
    parameter real c1_2 = 3.2e9;
    parameter real c2_2 = 0;
    parameter real c3_2 = 0;
    parameter real c0_3 = 4.2e9;
    parameter real c1_3 = 2.9e9;
    parameter real c2_3 = 0;
    parameter real c3_3 = 0;
    parameter real c0_4 = 3.7e9;
    parameter real c1_4 = 2.6e9;
    parameter real c2_4 = 0;
    parameter real c3_4 = 0;
    parameter real c0_5 = 3.3e9;
    parameter real c1_5 = 2.3e9;
    parameter real c2_5 = 0;
    parameter real c3_5 = 0;
    parameter real c0_6 = 2.9e9;
    parameter real c1_6 = 2.0e9;
    parameter real c2_6 = 0;
    parameter real c3_6 = 0;
    parameter real c0_7 = 2.6e9;
    parameter real c1_7 = 1.8e9;
    parameter real c2_7 = 0;
    parameter real c3_7 = 0;
    parameter real fmin = 0.5e9;

    parameter real sharp = 0.4;
    parameter real fgrid = 4e9;
    parameter real phase0 = 0;
    parameter real restore = 0.05;
    parameter real scale = 1e-12;

    // relative frequency shift, ramped in over shift_ramp from shift_time and out from shift_end
    parameter real shift = 0;
    parameter real shift_time = 0;
    parameter real shift_end = 1;
    parameter real shift_ramp = 1e-9 from (0:inf);

    real supply, code, c0, c1, c2, c3, d, dc, f, omega, r2, grid, theta, ramped;

    // triangle of unit height, 0 at phase 0 and 1 at pi / 2, so n0 - n4 = vdd sharp ramp(theta)
    // and the detector gain is 2 vdd sharp / pi per radian
    analog function real ramp;
        input phase;
        real phase;
        ramp = 1 - 2 * abs(atan2(sin(phase - `M_PI / 2), cos(phase - `M_PI / 2))) / `M_PI;
    endfunction

    analog begin
        supply = V(vdd, vss);

        // band code from its three lines
        code = (V(band0, vss) > supply / 2 ? 1 : 0) + (V(band1, vss) > supply / 2 ? 2 : 0)
             + (V(band2, vss) > supply / 2 ? 4 : 0);
        c0 = c0_0; c1 = c1_0; c2 = c2_0; c3 = c3_0;
        if (code > 0.5) begin c0 = c0_1; c1 = c1_1; c2 = c2_1; c3 = c3_1; end
        if (code > 1.5) begin c0 = c0_2; c1 = c1_2; c2 = c2_2; c3 = c3_2; end
        if (code > 2.5) begin c0 = c0_3; c1 = c1_3; c2 = c2_3; c3 = c3_3; end
        if (code > 3.5) begin c0 = c0_4; c1 = c1_4; c2 = c2_4; c3 = c3_4; end
        if (code > 4.5) begin c0 = c0_5; c1 = c1_5; c2 = c2_5; c3 = c3_5; end
        if (code > 5.5) begin c0 = c0_6; c1 = c1_6; c2 = c2_6; c3 = c3_6; end
        if (code > 6.5) begin c0 = c0_7; c1 = c1_7; c2 = c2_7; c3 = c3_7; end

        // frequency: the polynomial inside the fitted span, its tangent beyond
        d = V(vctrl, vss) - vmid;
        dc = min(max(d, vlow - vmid), vhigh - vmid);
        f = c0 + c1 * dc + c2 * dc * dc + c3 * dc * dc * dc + (c1 + 2 * c2 * dc + 3 * c3 * dc * dc) * (d - dc);
        ramped = min(max(($abstime - shift_time) / shift_ramp, 0), 1)
               - min(max(($abstime - shift_end) / shift_ramp, 0), 1);
        f = max(f * (1 + shift * ramped), fmin);
        omega = 2 * `M_PI * (f - fgrid);

        // d psi / dt = 2 pi (f - fgrid), with a radial term that holds |(x, y)| at 1; its rate
        // takes |omega| because with omega itself it pushes the vector off the circle whenever
        // the ring runs below fgrid, which blew up runs in the bands under 4 GHz
        r2 = V(x) * V(x) + V(y) * V(y);
        I(x) <+ scale * ddt(V(x));
        I(y) <+ scale * ddt(V(y));
        if (analysis("static") || $abstime <= 0) begin
            I(x) <+ scale * 1e12 * (V(x) - cos(phase0));
            I(y) <+ scale * 1e12 * (V(y) - sin(phase0));
        end else begin
            I(x) <+ scale * (omega * V(y) - restore * abs(omega) * (1 - r2) * V(x));
            I(y) <+ scale * (-omega * V(x) - restore * abs(omega) * (1 - r2) * V(y));
        end

        // eight phases 45 degrees apart; each node carries a triangular ramp of theta - k pi / 4
        // between vdd (1 - sharp) / 2 and vdd (1 + sharp) / 2, rising through mid-supply at 0
        grid = 2 * `M_PI * fgrid * $abstime;
        theta = atan2(sin(grid) * V(x) + cos(grid) * V(y), cos(grid) * V(x) - sin(grid) * V(y));
        V(n0, vss) <+ supply / 2 * (1 + sharp * ramp(theta));
        V(n1, vss) <+ supply / 2 * (1 + sharp * ramp(theta - `M_PI / 4));
        V(n2, vss) <+ supply / 2 * (1 + sharp * ramp(theta - `M_PI / 2));
        V(n3, vss) <+ supply / 2 * (1 + sharp * ramp(theta - 3 * `M_PI / 4));
        V(n4, vss) <+ supply / 2 * (1 + sharp * ramp(theta - `M_PI));
        V(n5, vss) <+ supply / 2 * (1 + sharp * ramp(theta - 5 * `M_PI / 4));
        V(n6, vss) <+ supply / 2 * (1 + sharp * ramp(theta - 3 * `M_PI / 2));
        V(n7, vss) <+ supply / 2 * (1 + sharp * ramp(theta - 7 * `M_PI / 4));
    end
endmodule
