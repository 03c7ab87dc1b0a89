Model over its range
====================

The multiplier model is used from a storage node near 0 V up to the rising threshold at
-25 dBm, and from -30 to -20 dBm with the storage node at 1.2 V. Its fit (model/fit.py)
takes the extracted multiplier's held runs at 0.2, 0.5, 0.8, 1.0 and 1.4 V at -25 dBm and at
-30, -27, -23 and -20 dBm at 1.2 V, and never the judged point, 1.2 V at -25 dBm. The output
equation (16) is fitted to the currents relative to their size, with the stage's transfer
capacitance as its fourth constant, and Ck is fitted so that the envelope form meets the
transistors' rf amplitude at every fit point.

``make model-range`` refits the model at each corner and runs its envelope form (Verilog-A,
OpenVAF) against the extracted transistors (held bench) at thirteen points that the fit
never uses. The error is the model's current less the transistors', in percent of the
transistors' current, or in nA where the transistors give less than 1 nA.

Results
-------

Extracted multiplier, model refitted at each corner, one run of ``make model-range`` on this
tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pa
     - vstore
     - Transistors
     - Model
     - Error
   * - tt
     - -25 dBm
     - 0.35 V
     - 276.6 nA
     - 275.4 nA
     - -0.419 %
   * - tt
     - -25 dBm
     - 0.65 V
     - 231.8 nA
     - 231.7 nA
     - -0.0703 %
   * - tt
     - -25 dBm
     - 0.90 V
     - 196.1 nA
     - 196.5 nA
     - 0.173 %
   * - tt
     - -25 dBm
     - 1.10 V
     - 168.8 nA
     - 169.4 nA
     - 0.364 %
   * - tt
     - -25 dBm
     - 1.30 V
     - 142.6 nA
     - 143.4 nA
     - 0.614 %
   * - tt
     - -29 dBm
     - 1.20 V
     - 3.566 nA
     - 3.52 nA
     - -1.29 %
   * - tt
     - -28 dBm
     - 1.20 V
     - 11.69 nA
     - 11.34 nA
     - -2.98 %
   * - tt
     - -24 dBm
     - 1.20 V
     - 252.8 nA
     - 255.3 nA
     - 0.967 %
   * - tt
     - -22 dBm
     - 1.20 V
     - 516.2 nA
     - 520.1 nA
     - 0.744 %
   * - tt
     - -21 dBm
     - 1.20 V
     - 683.8 nA
     - 686.4 nA
     - 0.387 %
   * - tt
     - -28 dBm
     - 0.50 V
     - 49.22 nA
     - 47.75 nA
     - -2.99 %
   * - tt
     - -22 dBm
     - 0.50 V
     - 639.6 nA
     - 635.2 nA
     - -0.688 %
   * - tt
     - -20 dBm
     - 1.00 V
     - 916.4 nA
     - 911.3 nA
     - -0.559 %
   * - ss_cold
     - -25 dBm
     - 0.35 V
     - 50.08 nA
     - 50.01 nA
     - -0.137 %
   * - ss_cold
     - -25 dBm
     - 0.65 V
     - 25.31 nA
     - 25.98 nA
     - 2.65 %
   * - ss_cold
     - -25 dBm
     - 0.90 V
     - 12.56 nA
     - 13.35 nA
     - 6.31 %
   * - ss_cold
     - -25 dBm
     - 1.10 V
     - 6.671 nA
     - 7.338 nA
     - 10 %
   * - ss_cold
     - -25 dBm
     - 1.30 V
     - 3.397 nA
     - 3.873 nA
     - 14 %
   * - ss_cold
     - -29 dBm
     - 1.20 V
     - 0.01106 nA
     - 0.008382 nA
     - -0.00268 nA
   * - ss_cold
     - -28 dBm
     - 1.20 V
     - 0.04713 nA
     - 0.03283 nA
     - -0.0143 nA
   * - ss_cold
     - -24 dBm
     - 1.20 V
     - 23.6 nA
     - 30.94 nA
     - 31.1 %
   * - ss_cold
     - -22 dBm
     - 1.20 V
     - 189.1 nA
     - 225.1 nA
     - 19 %
   * - ss_cold
     - -21 dBm
     - 1.20 V
     - 336.8 nA
     - 377.3 nA
     - 12 %
   * - ss_cold
     - -28 dBm
     - 0.50 V
     - 0.6127 nA
     - 0.3711 nA
     - -0.242 nA
   * - ss_cold
     - -22 dBm
     - 0.50 V
     - 333.5 nA
     - 344.5 nA
     - 3.28 %
   * - ss_cold
     - -20 dBm
     - 1.00 V
     - 569 nA
     - 593.2 nA
     - 4.24 %
   * - ff_hot
     - -25 dBm
     - 0.35 V
     - 346.2 nA
     - 337.1 nA
     - -2.62 %
   * - ff_hot
     - -25 dBm
     - 0.65 V
     - 287.2 nA
     - 280.7 nA
     - -2.26 %
   * - ff_hot
     - -25 dBm
     - 0.90 V
     - 241.3 nA
     - 235.2 nA
     - -2.52 %
   * - ff_hot
     - -25 dBm
     - 1.10 V
     - 206.8 nA
     - 200.3 nA
     - -3.16 %
   * - ff_hot
     - -25 dBm
     - 1.30 V
     - 174.1 nA
     - 166.9 nA
     - -4.12 %
   * - ff_hot
     - -29 dBm
     - 1.20 V
     - 10.73 nA
     - 10.32 nA
     - -3.8 %
   * - ff_hot
     - -28 dBm
     - 1.20 V
     - 25.77 nA
     - 23.99 nA
     - -6.93 %
   * - ff_hot
     - -24 dBm
     - 1.20 V
     - 294.9 nA
     - 285.8 nA
     - -3.09 %
   * - ff_hot
     - -22 dBm
     - 1.20 V
     - 577.7 nA
     - 559.3 nA
     - -3.19 %
   * - ff_hot
     - -21 dBm
     - 1.20 V
     - 756.7 nA
     - 730.3 nA
     - -3.49 %
   * - ff_hot
     - -28 dBm
     - 0.50 V
     - 88.22 nA
     - 84.73 nA
     - -3.95 %
   * - ff_hot
     - -22 dBm
     - 0.50 V
     - 731.9 nA
     - 703.2 nA
     - -3.92 %
   * - ff_hot
     - -20 dBm
     - 1.00 V
     - 1011 nA
     - 967.8 nA
     - -4.28 %

The worst errors are -3.0 % at tt (-28 dBm, 0.5 V), 31.1 % at ss_cold (-24 dBm, 1.2 V,
where the transistors give 23.6 nA) and -6.9 % at ff_hot (-28 dBm, 1.2 V). At ss_cold the
model reads high by 6 to 31 % above 0.9 V at -25 dBm and from -24 to -21 dBm at 1.2 V,
where the match is far off resonance and a few millivolts of rf amplitude change the current
by that much, and most at -24 dBm, a decibel from the judged point. Below 1 nA at ss_cold it
is within 0.25 nA. The judged point, from the same runs, reads 0.47 %, 12.1 % and 3.6 %
(model_agreement). Every held run of these figures ran on until it settled.
