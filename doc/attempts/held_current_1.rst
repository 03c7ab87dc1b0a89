held_current, attempt 1
=========================

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - bench
     - held (schematic, -25 dBm, storage held at 1.2 V, 2 ps step)
   * - stages N
     - 8
   * - coupling and hold capacitors
     - 100 fF each (cap_cmim)
   * - shunt capacitor Cm
     - 2.1 fF (cap_cmim, 1.14 um square)
   * - inductor
     - 125.0 nH with Q 40, the tt value at every corner
   * - diodes
     - sg13_lv_pmos w=1u l=0.13u
   * - iout_na at tt
     - 181.5
   * - iout_na at ss_cold
     - 0.030
   * - iout_na at ff_hot
     - 12.9

Eight stages with larger coupling capacitors hold the most current at tt but detune furthest at ff_hot. The row needs 150 nA at every corner. At ss_cold the diode drop is about 90 mV
higher than at tt and the match detunes with Ck, and at ff_hot Ck falls by about 8 %
against the fixed inductor at a loaded Q near 16. A check run outside the rules, with
the inductor retuned to the ss_cold Ck, gave 45.5 nA for ten stages and 55 nA for eight,
so tuning alone does not close ss_cold.
