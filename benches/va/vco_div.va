// Compiled from the project's root by
//   openvaf benches/va/vco_div.va -o build/va/vco_div.osdi

`include "constants.vams"
`include "disciplines.vams"

module vco_div(vctrl, clk1g6, fb_clk, vdd, vss);
    input vctrl;
    output clk1g6, fb_clk;
    inout vdd, vss;
    electrical vctrl, clk1g6, fb_clk, vdd, vss;

    parameter real f0 = 3.2e9 from (0:inf);
    parameter real vc0 = 0.9;
    parameter real kvco = 50e6;
    parameter real kvco2 = 0;
    parameter real phase0 = 0;
    parameter real tedge = 30e-12 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real tstep_edge = 0 from [0:inf);

    // atanh(0.6), the argument at 80 % of the swing
    localparam real u80 = 0.693147;

    real dv, deviation, frequency, phi, width2, width32, cycle32, since, until;

    analog begin
        dv = V(vctrl, vss) - vc0;
        deviation = kvco * dv + kvco2 * dv * dv;
        frequency = max(f0 + deviation, 0.01 * f0);

        // The nominal phase comes from $abstime and only the deviation is
        // integrated, so the integrator's reltol acts on a small number.
        phi = f0 * $abstime + phase0 + idt(deviation, 0);

        // Near a crossing sin(2 pi x) is 2 pi x, so a 20 to 80 % edge of
        // tedge needs width = pi tedge fout / atanh(0.6).
        width2 = `M_PI * tedge * frequency / 2 / u80;
        width32 = `M_PI * tedge * frequency / 32 / u80;

        // fb_clk rises through vdd/2 exactly when phi/32 crosses an integer,
        // and clk1g6 when phi/2 does. The first fb_clk rising edge after
        // time zero is at (32 - phase0)/f0 for 0 < phase0 < 32 and vctrl at vc0.
        // With tstep_edge set, steps shrink towards each fb_clk rising edge and stay fine just
        // after it, so a run with long steps elsewhere still places the edge the detector sees.
        if (tstep_edge > 0) begin
            cycle32 = phi / 32 - floor(phi / 32);
            since = cycle32 * 32 / frequency;
            until = (1 - cycle32) * 32 / frequency;
            if (since < 4 * tedge)
                $bound_step(tstep_edge);
            else
                $bound_step(max(0.5 * until, tstep_edge));
        end

        I(clk1g6, vss) <+ (V(clk1g6, vss)
            - V(vdd, vss) / 2 * (1 + tanh(sin(`M_PI * phi) / width2))) / rout;
        I(fb_clk, vss) <+ (V(fb_clk, vss)
            - V(vdd, vss) / 2 * (1 + tanh(sin(`M_PI * phi / 16) / width32))) / rout;
    end
endmodule
