held_current, attempt 4
=========================

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - bench
     - held (schematic, -25 dBm, storage held at 1.2 V, 2 ps step), the deck that signoff
       wrote at each corner with the multiplier's ten MIM cells at 6.27 um square, its rf
       bottom-plate load at 8.1 fF and the inductor at 115.2 nH, run by hand with ngspice
   * - stages N
     - 10
   * - coupling and hold capacitors
     - 60 fF each (cap_cmim, 6.27 um square)
   * - shunt capacitor Cm
     - 2.1 fF (cap_cmim, 1.14 um square)
   * - inductor
     - 115.2 nH with Q 40 (R 44.33 ohm), one value at every corner
   * - diodes
     - sg13_lv_pmos w=1u l=0.13u, n-wells as built
   * - iout_na at tt
     - 150.44 (script 151.6)
   * - iout_na at ss_cold
     - 0.189 (script 0.215)
   * - iout_na at ff_hot
     - 10.25 (script 15.5)

This is the design that the ceiling sweep of the sizing script found best at the worst
corner among those that keep tt at 150 nA with one inductor (held_current at the detuned
corners, analysis, section Results at -25 dBm). The smaller coupling capacitors lower Ck
(36.10 fF at tt from the bench's rf current, against 37.45 fF built), and the inductor
sits 1.4 % below this design's own tt value of 116.8 nH, toward the ss_cold resonance,
until tt falls to the limit. The worst corner, ss_cold, rises from 0.049 to 0.189 nA and
needs -20.7 dBm for 150 nA in the script instead of -19.7 dBm. ff_hot falls from 28.4 to
10.3 nA, because the inductor moves away from its resonance. tt is met by 0.3 %, which
is no more than halving the step moves it at tt. The row needs 150 nA at every corner,
and ss_cold stays about three orders of magnitude short.
