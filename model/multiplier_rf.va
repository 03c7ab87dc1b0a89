`include "constants.vams"
`include "disciplines.vams"

module multiplier_rf(rf, vstore, gnd);
    inout rf, vstore, gnd;
    electrical rf, vstore, gnd;
    electrical quadrature, current;

    parameter integer stages = 10 from [1:inf);
    parameter real ratio = 0.95 from (0:1];
    parameter real drop = 0.3;
    parameter real slope = 1.4 from (0:inf);
    parameter real reference = 150e-9 from (0:inf);
    parameter real divider = 1.1 from (0:inf);
    parameter real capacitance = 82e-15 from (0:inf);
    parameter real frequency = 2.45e9 from (0:inf);
    parameter real ck = 38e-15 from [0:inf);
    parameter real loss = 0 from [0:inf);

    real phit, vin, vout, kr, saturation, series, delivered, forward, rin;

    analog begin
        phit = $vt;

        // rf amplitude from the voltage and its quadrature, v^2 + (dv/dt / omega)^2, which needs
        // no filter and no event
        I(quadrature) <+ V(quadrature) - ddt(V(rf, gnd)) / (2 * `M_PI * frequency);
        vin = sqrt(V(rf, gnd) * V(rf, gnd) + V(quadrature) * V(quadrature) + 1e-12);
        vout = V(vstore, gnd);

        // (16), rectification efficiency
        kr = 1 - (1 - exp(-vin / phit)) / (exp(vin / phit) - 1 + 1e-30);

        // (16) solved for the current, held on the internal node in nA
        saturation = reference / (exp(drop / (slope * phit)) - 1);
        series = 1 / (2 * capacitance * frequency);
        delivered = V(current) * 1e-9;
        forward = ratio * kr * vin - vout / stages - delivered * series;
        I(current) <+ V(current) - 1e9 * saturation * (limexp(forward / (slope * phit)) - 1);
        I(vstore, gnd) <+ -delivered;

        // (18) in its large-signal form with a fitted divider, and Ck and the rf loss fitted
        rin = vin / (2 * stages * max(delivered, 1e-15)) * divider;
        I(rf, gnd) <+ V(rf, gnd) * (1 / rin + loss) + ck * ddt(V(rf, gnd));
    end
endmodule
