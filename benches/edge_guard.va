`include "disciplines.vams"

// Each sensor node follows its watched node with time constant tsense, so the
// lag between them is tsense times the watched node's slope.
`define SENSE(sensor, node) I(sensor) <+ V(sensor) - V(node) + tsense*ddt(V(sensor)); \
  lag = max(lag, abs(V(node) - V(sensor)));
`define BETWEEN(node) (V(node) > low*V(rail) && V(node) < high*V(rail))

// The kit's compiled PSP103 has no voltage limiting, so a Newton iterate on a
// long step across a regenerative edge (pg, ready) runs away to NaN. The step
// is bounded to tedge while a switching node lies between its rails, and to the
// time in which a watched node moves vstep. No current flows into any node.
module edge_guard(rail, s1, s2, s3, s4, s5, s6, b1, b2, b3, b4, b5);
  inout rail, s1, s2, s3, s4, s5, s6, b1, b2, b3, b4, b5;
  electrical rail, s1, s2, s3, s4, s5, s6, b1, b2, b3, b4, b5;
  electrical r0, r1, r2, r3, r4, r5, r6, r7, r8, r9, r10, r11;

  parameter real tedge = 1e-6 from (0:inf);
  parameter real low = 0.05 from (0:1);
  parameter real high = 0.95 from (0:1);
  parameter real vstep = 0.02 from (0:inf);
  parameter real tsense = 1e-9 from (0:inf);
  parameter real rail_min = 0.1 from [0:inf);

  real bound, lag;

  analog begin
    // rate sensors
    lag = 0;
    `SENSE(r0, rail)
    `SENSE(r1, s1)
    `SENSE(r2, s2)
    `SENSE(r3, s3)
    `SENSE(r4, s4)
    `SENSE(r5, s5)
    `SENSE(r6, s6)
    `SENSE(r7, b1)
    `SENSE(r8, b2)
    `SENSE(r9, b3)
    `SENSE(r10, b4)
    `SENSE(r11, b5)

    // switching nodes between their rails
    bound = 1.0;
    if (V(rail) > rail_min && (`BETWEEN(s1) || `BETWEEN(s2) || `BETWEEN(s3) || `BETWEEN(s4)
        || `BETWEEN(s5) || `BETWEEN(s6)))
      bound = tedge;

    // nodes that move
    if (lag*bound > vstep*tsense)
      bound = vstep*tsense/lag;

    if (bound < 1.0)
      $bound_step(bound);
  end
endmodule
