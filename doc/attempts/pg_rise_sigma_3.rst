pg_rise_sigma, attempt 3
========================

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - bench
     - threshold at tt, ss_cold and ff_hot, and the 30 fixed-seed mismatch samples at
       ss_cold, every block extracted from its layout
   * - change
     - as attempt 1, with the units w=2.3u l=10u, which carry the 1 by 5 um unit's current
       within 1 % at tt and at ss, 0 C
   * - vrise_v, tt, ss_cold and ff_hot
     - 1.2169, 1.2528 and 1.2047 V against 1.2153, 1.2620 and 1.1804 V
   * - vfall_v, tt, ss_cold and ff_hot
     - 1.0917, 1.1374 and 1.0630 V against 1.0900, 1.1466 and 1.0384 V
   * - pg_rise_sigma
     - 23.9 mV against 30.13 mV, every sample run
   * - pg_rise_mismatch
     - 1.207 to 1.282 V

Kept. The larger mirror halves its share of the spread, and the width that keeps the
current holds the thresholds at tt while narrowing their spread over the corners. The
ss_cold run that stopped at 2.28 um (attempt 2) finished here, and so did every ss_cold
sample. One tt sample, which no row reads, stopped at a pg edge, so the bench's stops at pg
edges are not cured, only absent from the runs that rows read.
