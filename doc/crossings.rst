Crossings
=========

The sign-off corners pair slow devices with cold and fast devices with hot, and the
passives with the transistors. These runs take each block's shortest bench to the other
combinations that the specification's ranges allow. They are configured in
review/crossings.toml, outside signoff/ so that CI does not run them, and ``make
crossings`` runs them. Every figure below is from one such run, with the multiplier
extracted from its layout and every other block from its schematic. The held bench runs
at -25 dBm with the storage node at 1.2 V, the startup bench on its 10 us ramp, and the
threshold bench without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Passives
     - Storage hold level
   * - ss_hot
     - ss
     - 70 C
     - wcs
     - 1.2 V
   * - ff_cold
     - ff
     - 0 C
     - bcs
     - 1.2 V
   * - ff_hot_floor
     - ff
     - 70 C
     - bcs
     - 1.0 V (quiescent and loop only)
   * - ss_passives_fast
     - ss
     - 0 C
     - bcs
     - 1.2 V
   * - ff_passives_slow
     - ff
     - 70 C
     - wcs
     - 1.2 V

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_floor
     - ss_passives_fast
     - ff_passives_slow
   * - held, iout_na
     - at least 150
     - 16.2
     - 86.5
     - 190.2
     - 11.3
     - 210.0
   * - loop, peak_gain_db
     - at most -3
     - -9.00
     - -8.75
     - -8.70
     - -8.68
     - -9.05
   * - startup, iref_na
     - at least 1
     - 7.52
     - 8.99
     - 13.07
     - 9.01
     - 7.51
   * - startup, pg_max_v
     - at most 0.3
     - 0.150
     - 0.155
     - 0.097
     - 0.214
     - 0.093
   * - quiescent, iq_na
     - at most 100 (tt only)
     - 43.0
     - stopped
     - 75.5
     - 49.7
     - 41.0 (pg high)
   * - threshold, vrise_v
     - 1.05 to 1.45
     - 1.256
     - 1.162
     - 1.175
     - 1.303
     - 1.118
   * - threshold, vfall_v
     - at least 1.02
     - 1.112
     - 1.049
     - 1.033
     - 1.189
     - none above 0.98
   * - threshold, hyst_mv
     - at least 100
     - 144.5
     - 112.6
     - 141.6
     - 114.0
     - none
   * - switchload, drop_mv
     - at most 50
     - 28.8
     - 18.5
     - 19.4
     - 29.5
     - 19.4
   * - switchload, leak_na
     - at most 1
     - 0.0040
     - 0.0027
     - 0.052
     - 0.00001
     - 0.052

Misses
------

held_current misses at ss_hot, ff_cold and ss_passives_fast for the reason that it misses
at ss_cold: the inductor has one value, and Ck and the diode drop move away from it. The
analysis in doc/attempts/held_current_analysis.rst covers these crossings too. At
ff_passives_slow the fast devices and the slow capacitors nearly cancel in Ck, and the
held current rises to 210 nA.

At ff_passives_slow the rising threshold is 1.118 V, inside its window, but pg had not
fallen when the storage triangle reached its lowest point of about 0.98 V, so the falling
threshold lies below the 1.02 V of the pg_fall row. The rhigh PTAT term runs high with wcs
resistors while the fast devices lower the diode term, and the comparator's hysteresis is
largest at 70 C. The case stands in signoff/pending. The quiescent run at that crossing
holds 1.2 V above the rising threshold, so pg is high there and the figure includes the
comparator in spend.

The quiescent run at ff_cold stopped with a time step too small on vstore at 0.98 ms, on
the ramp, and gave no figure. The storage node is then at 1.175 V, just past the rising
threshold of that crossing (1.162 V), so the run stopped on the pg edge with its 1 nF store,
and it would have read the detector in spend had it gone on. ``make crossings`` therefore
also holds the storage node at 1.1 V, below the rising threshold, at ff_cold and at
ff_passives_slow. There the quiescent bench reads 51.9 nA at ff_cold and 46.0 nA at
ff_passives_slow, with pg low, schematic (one signoff sim of each at vhold=1.1). The
threshold bench passes the same pg edge at ff_cold on its 100 nF store (vrise_v 1.162 V,
vfall_v 1.049 V).
