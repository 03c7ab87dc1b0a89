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
     - 275.6 nA
     - -0.344 %
   * - tt
     - -25 dBm
     - 0.65 V
     - 231.8 nA
     - 231.9 nA
     - 0.0384 %
   * - tt
     - -25 dBm
     - 0.90 V
     - 196.2 nA
     - 196.8 nA
     - 0.314 %
   * - tt
     - -25 dBm
     - 1.10 V
     - 168.8 nA
     - 169.7 nA
     - 0.534 %
   * - tt
     - -25 dBm
     - 1.30 V
     - 142.6 nA
     - 143.8 nA
     - 0.816 %
   * - tt
     - -29 dBm
     - 1.20 V
     - 3.728 nA
     - 3.487 nA
     - -6.47 %
   * - tt
     - -28 dBm
     - 1.20 V
     - 11.92 nA
     - 11.3 nA
     - -5.17 %
   * - tt
     - -24 dBm
     - 1.20 V
     - 252.9 nA
     - 255.7 nA
     - 1.11 %
   * - tt
     - -22 dBm
     - 1.20 V
     - 516.3 nA
     - 520.4 nA
     - 0.805 %
   * - tt
     - -21 dBm
     - 1.20 V
     - 683.8 nA
     - 686.6 nA
     - 0.416 %
   * - tt
     - -28 dBm
     - 0.50 V
     - 49.32 nA
     - 47.76 nA
     - -3.17 %
   * - tt
     - -22 dBm
     - 0.50 V
     - 639.6 nA
     - 635.3 nA
     - -0.676 %
   * - tt
     - -20 dBm
     - 1.00 V
     - 916.4 nA
     - 911.3 nA
     - -0.564 %
   * - ss_cold
     - -25 dBm
     - 0.35 V
     - 50.54 nA
     - 50.19 nA
     - -0.688 %
   * - ss_cold
     - -25 dBm
     - 0.65 V
     - 25.81 nA
     - 25.95 nA
     - 0.553 %
   * - ss_cold
     - -25 dBm
     - 0.90 V
     - 13.14 nA
     - 13.75 nA
     - 4.64 %
   * - ss_cold
     - -25 dBm
     - 1.10 V
     - 7.24 nA
     - 7.934 nA
     - 9.59 %
   * - ss_cold
     - -25 dBm
     - 1.30 V
     - 3.866 nA
     - 4.466 nA
     - 15.5 %
   * - ss_cold
     - -29 dBm
     - 1.20 V
     - 0.09911 nA
     - 0.03762 nA
     - -0.0615 nA
   * - ss_cold
     - -28 dBm
     - 1.20 V
     - 0.146 nA
     - 0.1099 nA
     - -0.0361 nA
   * - ss_cold
     - -24 dBm
     - 1.20 V
     - 24.08 nA
     - 26.23 nA
     - 8.94 %
   * - ss_cold
     - -22 dBm
     - 1.20 V
     - 189.3 nA
     - 208.4 nA
     - 10.1 %
   * - ss_cold
     - -21 dBm
     - 1.20 V
     - 337 nA
     - 372.3 nA
     - 10.5 %
   * - ss_cold
     - -28 dBm
     - 0.50 V
     - 0.7348 nA
     - 0.9265 nA
     - 0.192 nA
   * - ss_cold
     - -22 dBm
     - 0.50 V
     - 333.7 nA
     - 353 nA
     - 5.78 %
   * - ss_cold
     - -20 dBm
     - 1.00 V
     - 569.2 nA
     - 617.8 nA
     - 8.53 %
   * - ff_hot
     - -25 dBm
     - 0.35 V
     - 346.1 nA
     - 337.1 nA
     - -2.61 %
   * - ff_hot
     - -25 dBm
     - 0.65 V
     - 287.1 nA
     - 280.6 nA
     - -2.26 %
   * - ff_hot
     - -25 dBm
     - 0.90 V
     - 241.2 nA
     - 235.1 nA
     - -2.53 %
   * - ff_hot
     - -25 dBm
     - 1.10 V
     - 206.7 nA
     - 200.2 nA
     - -3.17 %
   * - ff_hot
     - -25 dBm
     - 1.30 V
     - 174 nA
     - 166.8 nA
     - -4.14 %
   * - ff_hot
     - -29 dBm
     - 1.20 V
     - 10.74 nA
     - 10.38 nA
     - -3.36 %
   * - ff_hot
     - -28 dBm
     - 1.20 V
     - 25.67 nA
     - 24.05 nA
     - -6.34 %
   * - ff_hot
     - -24 dBm
     - 1.20 V
     - 294.8 nA
     - 285.7 nA
     - -3.11 %
   * - ff_hot
     - -22 dBm
     - 1.20 V
     - 577.6 nA
     - 559.2 nA
     - -3.18 %
   * - ff_hot
     - -21 dBm
     - 1.20 V
     - 756.7 nA
     - 730.4 nA
     - -3.47 %
   * - ff_hot
     - -28 dBm
     - 0.50 V
     - 88.1 nA
     - 84.77 nA
     - -3.78 %
   * - ff_hot
     - -22 dBm
     - 0.50 V
     - 731.8 nA
     - 703.3 nA
     - -3.89 %
   * - ff_hot
     - -20 dBm
     - 1.00 V
     - 1011 nA
     - 968.2 nA
     - -4.25 %

The worst errors are -6.5 % at tt (-29 dBm, 1.2 V), 15.5 % at ss_cold (-25 dBm, 1.3 V,
where the transistors give 3.9 nA) and -6.3 % at ff_hot (-28 dBm, 1.2 V). At ss_cold the
model reads high by 5 to 16 % above 0.9 V and from -24 dBm up, where the match is far off
resonance and a few millivolts of rf amplitude change the current by that much. Below 1 nA
at ss_cold it is within 0.2 nA. The judged point, from the same runs, reads 0.66 %, 12.5 %
and 3.6 % (model_agreement).
