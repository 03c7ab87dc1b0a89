pg_rise_sigma, attempt 3
========================

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - bench
     - threshold at tt, ss_cold and ff_hot, the 30 fixed-seed mismatch samples at ss_cold,
       and the whole configuration in a clean-clone run, every block extracted
   * - change
     - as attempt 1, with the units w=2.3u l=10u, which carry the 1 by 5 um unit's current
       within 1 % at tt and at ss, 0 C
   * - vrise_v, tt, ss_cold and ff_hot
     - 1.2169, 1.2528 and 1.2047 V against 1.2153, 1.2620 and 1.1804 V
   * - vfall_v, tt, ss_cold and ff_hot
     - 1.0917, 1.1374 and 1.0630 V against 1.0900, 1.1466 and 1.0384 V
   * - pg_rise_sigma
     - 23.9 mV against 30.13 mV, every ss_cold sample run
   * - pg_rise_mismatch
     - 1.207 to 1.282 V
   * - draw bench
     - stopped with a time step too small on vstore at the pg edge at tt on its 10 nF
       store, and at ff_hot with a 100 nF store

The larger mirror halves its share of the spread and meets the row, and the thresholds hold
at tt with a narrower spread over the corners. But the whole configuration's run failed: the
draw bench stopped at the pg edge at tt, and with a larger store at ff_hot instead, and one
tt mismatch sample that no row reads stopped the same way. Every stop is at a pg or ready
edge on vstore, and small changes of the layout move it from one run to another, which
points at the simulation at those edges rather than at the design. Not kept, because a
bench that stops gives no figure. The row stays listed, with this and the two attempts
before it, until the stops at the pg edges are traced.
