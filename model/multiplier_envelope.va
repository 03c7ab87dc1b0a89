`include "constants.vams"
`include "disciplines.vams"

module multiplier_envelope(vstore, gnd);
    inout vstore, gnd;
    electrical vstore, gnd;
    electrical amplitude, current;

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
    parameter real pa = 3.162e-6 from [0:inf);
    parameter real ra = 50 from (0:inf);
    parameter real l = 110.7e-9 from (0:inf);
    parameter real q = 40 from (0:inf);

    real phit, omega, va, vin, vout, kr, saturation, series, delivered, forward;
    real conductance, susceptance, resistance, reactance, real_part, imaginary_part;

    analog begin
        phit = $vt;
        omega = 2 * `M_PI * frequency;
        vin = max(V(amplitude), 1e-6);
        vout = V(vstore, gnd);
        delivered = V(current) * 1e-9;

        // (11), antenna voltage
        va = sqrt(8 * ra * pa);

        // (4) and (15): rf amplitude of a source Ra behind L with its loss omega L / Q,
        // loaded by the rectifier, the fitted rf loss and Ck, on or off resonance
        conductance = 2 * stages * max(delivered, 1e-15) / (vin * divider) + loss;
        susceptance = omega * ck;
        resistance = ra + omega * l / q;
        reactance = omega * l;
        real_part = 1 + conductance * resistance - susceptance * reactance;
        imaginary_part = conductance * reactance + susceptance * resistance;
        I(amplitude) <+ V(amplitude) * sqrt(real_part * real_part + imaginary_part * imaginary_part) - va;

        // (16), rectification efficiency
        kr = 1 - (1 - exp(-vin / phit)) / (exp(vin / phit) - 1 + 1e-30);

        // (16) solved for the current, held on the internal node in nA
        saturation = reference / (exp(drop / (slope * phit)) - 1);
        series = 1 / (2 * capacitance * frequency);
        forward = ratio * kr * vin - vout / stages - delivered * series;
        I(current) <+ V(current) - 1e9 * saturation * (limexp(forward / (slope * phit)) - 1);
        I(vstore, gnd) <+ -delivered;
    end
endmodule
