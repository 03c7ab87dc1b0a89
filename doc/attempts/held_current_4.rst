held_current, attempt 4
=========================

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - bench
     - held (schematic, -25 dBm, storage held at 1.2 V, 2 ps step), the deck that signoff
       wrote at each corner with the multiplier and inductor below, run by hand with
       ngspice on one thread
   * - stages N
     - 8
   * - coupling and hold capacitors
     - 80 fF each (cap_cmim, 7.25 um square)
   * - shunt capacitor Cm
     - 2.1 fF (cap_cmim, 1.14 um square)
   * - inductor
     - 119.7 nH with Q 40 (R 46.07 ohm), one value at every corner
   * - diodes
     - sg13_lv_pmos w=0.5u l=0.13u, every n-well on its diode's gate
   * - estimated loads
     - 2.95 fF on each coupled node (wire and a 1.45 fF n-well), 10.95 fF on each hold
       node and 10.85 fF on vstore (one lv n-well, a clamp n-well, wire), 7.8 fF on rf
   * - iout_na at tt
     - 126.4 (script 151.1)
   * - iout_na at ss_cold
     - 0.021 (script 0.170)
   * - iout_na at ff_hot
     - 1.10 (script 6.2)

This is the design that the ceiling sweep of the sizing script found best with one
inductor among those that keep tt at 150 nA, ranked by the power that the weakest corner
needs (held_current at the detuned corners, analysis, section Results at -25 dBm). The
narrow diodes with their n-wells on the gate lower the drop, and the inductor sits 1.6 %
below this design's own tt value of 121.7 nH, toward the ss_cold resonance, until tt
falls to the limit. In the script the weakest corner, ss_cold, needs -21.0 dBm for
150 nA instead of the built design's -19.7 dBm, and ff_hot falls to 6.2 nA as the
inductor moves away from its resonance.

The bench does not bear this out. tt misses the row at 126.4 nA, and ss_cold falls to
0.021 nA, below the built design's 0.049 nA. The rf current gives Ck 34.48 fF at tt and
37.62 fF at ss_cold against 34.69 and 37.27 fF in the script, so the narrow diodes and
the n-wells on the coupled nodes spread Ck over the corners more than the script's
scaling with width allows, and the n-well of the first coupled node, which swings below
ground, is not modelled at all. Retuned to 113.1 nH at ss_cold, the design read 39.3 nA
against 53.3 nA in the script. The attempt is not kept.
