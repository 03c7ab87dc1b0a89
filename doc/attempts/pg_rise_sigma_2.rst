pg_rise_sigma, attempt 2
========================

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - bench
     - threshold at tt, ss_cold and ff_hot without samples, the same blocks extracted
   * - change
     - as attempt 1, with the units w=2.28u l=10u, which carry the 1 by 5 um unit's current
       within 1 % at tt and at ss, 0 C
   * - vrise_v, tt and ff_hot
     - 1.2127 and 1.1994 V against 1.2153 and 1.1804 V
   * - vfall_v, tt and ff_hot
     - 1.0874 and 1.0576 V against 1.0900 and 1.0384 V
   * - ss_cold
     - the run stopped with a time step too small on vstore at the falling pg edge (29.4 ms),
       so no threshold and no mismatch set were read

The wider units restore the thresholds at tt and narrow their spread over the corners, but
the threshold bench at ss_cold stopped at the falling pg edge, as the comparator's drawn
layout once did with one placement of a ready gate device (doc/failures.rst). The mismatch
set was not run. Not kept, because a bench that stops at a corner gives no figure, and the
cause of the stop at the pg edge was not traced in the time there was.
