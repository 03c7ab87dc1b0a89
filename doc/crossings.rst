Crossings
=========

The sign-off corners pair slow devices with cold and fast devices with hot, and the
passives with the transistors. These runs take each block's shortest bench to the other
combinations that the specification's ranges allow. They are configured in
review/crossings.toml, outside signoff/ so that CI does not run them, and ``make
crossings`` runs them. Every figure below is from one such run, with every block
extracted from its layout, and the held row is from a later run of ``make crossings
CROSSING_BENCHES=held`` on the held bench that runs on until the chain settles. The
startup, quiescent and threshold rows are from a rerun of those three benches after the
comparator got its pgb keeper. The held
bench runs at -25 dBm with the storage node at 1.2 V, the startup bench on its 10 us ramp, and the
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
     - 15.8
     - 86.6
     - 223.8
     - 11.1
     - 209.9
   * - loop, peak_gain_db
     - at most -3
     - -10.68
     - -10.39
     - -10.34
     - -10.32
     - -10.74
   * - startup, iref_na
     - at least 1
     - 7.39
     - 8.79
     - 12.74
     - 8.82
     - 7.37
   * - startup, pg_max_v
     - at most 0.3
     - 0.108
     - 0.113
     - 0.074
     - 0.154
     - 0.068
   * - quiescent, iq_na
     - at most 100 (tt only)
     - 42.5
     - 45.4 (pg high)
     - 74.1
     - 48.8
     - 40.6 (pg high)
   * - quiescent at 1.1 V, iq_na
     - at most 100 (tt only)
     -
     - 51.1
     -
     -
     - 45.5
   * - threshold, vrise_v
     - 1.05 to 1.45
     - 1.267
     - 1.168
     - 1.181
     - 1.309
     - 1.128
   * - threshold, vfall_v
     - at least 1.02
     - 1.122
     - 1.056
     - 1.040
     - 1.195
     - 0.931
   * - threshold, hyst_mv
     - at least 100
     - 144.6
     - 112.5
     - 141.4
     - 114.0
     - 197.9
   * - switchload, drop_mv
     - at most 50
     - 27.3
     - 17.4
     - 18.3
     - 27.9
     - 18.3
   * - switchload, leak_na
     - at most 1
     - 0.0043
     - 0.0010
     - 0.052
     - 0.00002
     - 0.052

Misses
------

held_current misses at ss_hot, ff_cold and ss_passives_fast for the reason that it misses
at ss_cold: the inductor has one value, and Ck and the diode drop move away from it. The
analysis in doc/attempts/held_current_analysis.rst covers these crossings too. At
ff_passives_slow the fast devices and the slow capacitors nearly cancel in Ck, and the
held current rises to 210 nA.

At ff_passives_slow the rising threshold is 1.128 V, inside its window, and the falling
threshold 0.931 V, under the 1.02 V of the pg_fall row. The threshold bench's foot now holds
0.8 V, so this is the first measured figure there (earlier runs cut it off near 0.98 V).
The hysteresis there is 197.9 mV against 141.4 mV at ff_hot. One schematic run at that
crossing with ready, decide, vsense and vref saved showed ready high throughout and vsense
crossing vref on the way down within 1.5 mV of the rising threshold, so the extra
hysteresis is the comparator's own, at a store near 0.94 V. Its cause inside the
comparator was not traced.

Lifting the falling threshold to 1.02 V would take about 90 mV more PTAT term at that
crossing and about 70 mV at the cold corners, if the comparator's hysteresis stayed as it
is. That would put the rising threshold at ss_passives_fast near 1.38 V and the ss_cold
mismatch samples up to about 1.37 V, leaving about 70 mV of the 130 mV by which every
rising threshold now clears its window for the divider's tap error. With the cause of the
extra hysteresis unknown, such a lift might not move the falling threshold as computed, so
the thresholds stay where the mirror change left them and the case stands in
signoff/pending.

At ff_cold and ff_passives_slow the rising threshold lies below 1.2 V, so the quiescent
run at 1.2 V reads the detector with pg high. ``make crossings`` therefore also holds the
storage node at 1.1 V there, with pg low, which reads 51.1 and 45.5 nA.
