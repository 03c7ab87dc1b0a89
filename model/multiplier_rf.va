`include "constants.vams"
`include "disciplines.vams"

module multiplier_rf(rf, vstore, gnd);
    inout rf, vstore, gnd;
    electrical rf, vstore, gnd;
    electrical square, current;

    parameter integer stages = 10 from [1:inf);
    parameter real ratio = 0.95 from (0:1];
    parameter real drop = 0.3;
    parameter real slope = 1.4 from (0:inf);
    parameter real reference = 150e-9 from (0:inf);
    parameter real capacitance = 82e-15 from (0:inf);
    parameter real frequency = 2.45e9 from (0:inf);
    parameter real ck = 38e-15 from [0:inf);
    parameter real loss = 0 from [0:inf);
    parameter real window = 10e-9 from (0:inf);

    real phit, vin, vout, kr, saturation, series, delivered, forward, rin;

    analog begin
        phit = $vt;

        // rf amplitude from a running mean square, which has no events
        I(square) <+ V(square) - 2 * V(rf, gnd) * V(rf, gnd) + window * ddt(V(square));
        vin = sqrt(max(V(square), 1e-12));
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

        // (18) in its large-signal form, and (19) with the fitted rf loss
        rin = vin / (2 * stages * max(delivered, 1e-15)) / (ratio * ratio);
        I(rf, gnd) <+ V(rf, gnd) * (1 / rin + loss) + ck * ddt(V(rf, gnd));
    end
endmodule
