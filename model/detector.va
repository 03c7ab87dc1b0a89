`include "constants.vams"
`include "disciplines.vams"

module detector(vstore, pg, gnd);
    inout vstore, pg, gnd;
    electrical vstore, pg, gnd;
    electrical state;

    parameter real rise = 1.2 from (0:inf);
    parameter real fall = 1.1 from (0:inf);
    parameter real width = 2e-3 from (0:inf);
    parameter real settle = 1e-6 from (0:inf);

    // supply current at vstore = 0, 0.2, ... 1.6 V, linear in between and beyond
    parameter real draw0 = 0;
    parameter real draw1 = 0;
    parameter real draw2 = 0;
    parameter real draw3 = 0;
    parameter real draw4 = 0;
    parameter real draw5 = 0;
    parameter real draw6 = 0;
    parameter real draw7 = 0;
    parameter real draw8 = 0;

    real vstore_level, threshold, target, position, fraction, lower, upper;
    integer segment;

    analog begin
        vstore_level = V(vstore, gnd);

        // Continuous hysteresis: the state relaxes to a steep logistic of vstore about a threshold
        // that moves from the rising to the falling level as the state goes high. Between the two
        // levels both states are stable, so no event is needed.
        threshold = rise - V(state) * (rise - fall);
        target = 1 / (1 + limexp(-(vstore_level - threshold) / width));
        I(state) <+ V(state) - target + settle * ddt(V(state));
        V(pg, gnd) <+ V(state) * vstore_level;

        // fitted supply current
        position = min(max(vstore_level / 0.2, 0), 7.999);
        segment = floor(position);
        fraction = vstore_level / 0.2 - segment;
        case (segment)
            0: begin lower = draw0; upper = draw1; end
            1: begin lower = draw1; upper = draw2; end
            2: begin lower = draw2; upper = draw3; end
            3: begin lower = draw3; upper = draw4; end
            4: begin lower = draw4; upper = draw5; end
            5: begin lower = draw5; upper = draw6; end
            6: begin lower = draw6; upper = draw7; end
            default: begin lower = draw7; upper = draw8; end
        endcase
        I(vstore, gnd) <+ lower + fraction * (upper - lower);
    end
endmodule
