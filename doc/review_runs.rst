Review runs
===========

These runs stand outside CI, each as a make target. Every figure is from the schematic
at the corner named.

Opposite initial state
----------------------

``make opposite-state`` runs the function bench at ff_hot and the quiescent bench at
tt with pg started high (pg_init=1) instead of low.

.. list-table::
   :header-rows: 1

   * - Run
     - pg started low
     - pg started high
   * - function, ff_hot
     - pg_start_v 0 V, t_close_us 1.60
     - pg_start_v 1.0 V, no t_close_us printed, as intended
   * - quiescent, tt
     - iq_na 43.79, pg_v 0.57 nV
     - iq_na 44.01, pg_v 0.57 nV

The quiescent figure moved by 0.5 %, with pg low in both runs. The mode is the same,
and the difference was not traced further.

Reference without start-up
--------------------------

``make dead-reference`` applies tests/faults/dead_reference.patch to a copy, which
removes the reference's start-up, and runs quiescent and loop at tt. Both printed
iref_na of about 1.3e-5 nA and neither printed its figure (iq_na, peak_gain_db), as
intended.

Half slope
----------

``make half-slope`` runs the threshold bench at tt with the storage node moving at
0.03 mV/us through the 1.0 to 1.5 V window, then at half of that.

.. list-table::
   :header-rows: 1

   * - Slope
     - vrise_v
     - vfall_v
     - hyst_mv
   * - 0.03 mV/us
     - 1.2530
     - 1.1269
     - 126.04
   * - 0.015 mV/us
     - 1.2526
     - 1.1274
     - 125.19

The detector's delay therefore adds about 0.85 mV to the hysteresis at the bench's
slope.

Slow storage creep
------------------

``make creep`` runs the creep bench at ff_hot, a 0 to 1.1 V ramp over 40 ms. The
same bench runs at every corner in CI as the row pg_low_creep. It gave pg_max_v 0.027 V at ff_hot, 0.036 V at tt and 0.073 V at ss_cold, and ready_v_at_0v9 read 0.90 V at each corner, so ready is high once vstore reaches 0.9 V while pg stays low.
