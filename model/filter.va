`include "disciplines.vams"
`include "constants.vams"

// vc1 is a port only so that a bench can set its initial value
module major_filter(vctrl, vc1, preset, vmid, vdd, vss);
    inout vctrl, vc1, preset, vmid, vdd, vss;
    electrical vctrl, vc1, preset, vmid, vdd, vss;

    // Z(s) = (1 + s r c1) / (s (c1 + c2) (1 + s r c1 c2 / (c1 + c2))), fitted on the filter bench
    parameter real r = 12e3;
    parameter real c1 = 53.2e-12;
    parameter real c2 = 0.55e-12;

    // preset switches from vctrl and from c1 to vmid
    parameter real ron = 1e3;
    parameter real ron_c1 = 0.7e3;
    parameter real goff = 1e-12;
    parameter real width = 0.02;

    real closed;

    analog begin
        // r in series with c1, c2 across vctrl
        I(vctrl, vc1) <+ V(vctrl, vc1) / r;
        I(vc1, vss) <+ c1 * ddt(V(vc1, vss));
        I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss));

        // preset closes smoothly about mid-supply
        closed = 0.5 * (1 + tanh((V(preset, vss) - V(vdd, vss) / 2) / width));
        I(vctrl, vmid) <+ (goff + closed / ron) * V(vctrl, vmid);
        I(vc1, vmid) <+ (goff + closed / ron_c1) * V(vc1, vmid);
    end
endmodule
