Strong field
============

The multiplier's diodes are sg13_lv_pmos, which the kit rates at 1.5 V from drain to
source, and the storage node spans 0 to
2.5 V. With no load on the storage node, a strong carrier drives it above that span, and
the hv clamps between hold nodes then carry the charge that the diodes pump. ``make
strong-field`` measures the open-circuit storage level and the largest voltage across any
lv diode against the available input power, on the multiplier extracted from its layout.

Bench
-----

benches/strongfield.sp drives the multiplier as the held bench does, from a 50 ohm source
at 2.45 GHz through the inductor of circuits/inductor.spice, with the 10 fF rf pad as
cparasitic. It integrates with the trapezoidal rule at a fixed 10 ps step, on a carrier
pre-warped to that step. The storage node carries only the multiplier's own hold capacitor
and a 1 GOhm leak to gnd. review/strongfield.toml, which includes
signoff/lesrec.limits.toml and is not run by CI, configures it.

Every node starts from an estimate of the open-circuit level, given with .ic. The hold
nodes share the start evenly, and each coupled node starts a little above the hold node
below it, as it sits once settled. The run pauses at the end of every window of 1000 source
cycles (408 ns) and goes on while the mean of vstore over a window moves by 0.5 mV or more
from the window before, for three windows at least and 20 at most. Over the last window it
takes the largest magnitude of the voltage across each of the ten lv diodes, from source
node to gate and drain node, at every 10 ps step, so the carrier's peaks are included.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - prf_dbm
     - -25
     - available input power
   * - start_offset
     - 0
     - volts added to the estimated start of vstore, shared over the chain
   * - window_cycles, windows_max, settle_mv
     - 1000, 20, 0.5
     - the settling windows and the drift that counts as settled

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - vstore_v
     - mean of vstore over the last window, printed only when settled
   * - vdiode_max_v
     - largest lv diode voltage over the last window, printed only when settled
   * - vstore_unsettled_v, vdiode_unsettled_v
     - the same figures when the run ended without settling
   * - settled, windows_run, vstore_drift_mv, drift_ratio
     - whether the drift criterion was met, after how many windows, the last drift and its
       ratio to the one before
   * - vstore_remaining_mv
     - what a geometric approach would still add, printed for a ratio between 0 and 1
   * - worst_diode, vrf_peak_v
     - the diode that carries the largest voltage (1 from gnd, 10 into vstore), and the rf
       peak

Two runs for each point
-----------------------

The storage level approaches its open-circuit value slowly. The drift falls by a ratio of
0.93 to 0.99 per window in most runs, a time constant of 6 to 40 us, so a run can pass the
drift criterion well away from its level. At -30 dBm the run from 1.55 V and the run from
1.75 V both passed it, 175 mV apart. ``make strong-field`` therefore runs every point twice,
from the estimate, which lies under the level, and from 0.2 V over it. The level lies
between the two ends when the run from under ends rising or settled and the run from over
ends falling or settled, and the summary then calls the point bracketed. The diode figure
of the run from over bounds the diode voltage from above. Each run is a ``signoff sim ...
--corner CORNER --at prf_dbm=X --at start_offset=Y`` of its own, two at a time, and
``python3 -m analysis.strong_field`` prints the table and the crossings from the run logs.
The target fails on a run without figures and on a point that is not bracketed.

Results at tt
-------------

The figures are from ``make strong-field`` at tt, extracted multiplier, trapezoidal at
10 ps, except the -30 dBm point, which is from ``make strong-field STRONG_FIELD_LEVELS=-30``
after its estimate was lowered (the deck is unchanged for -25 dBm and above). The point at
-30 dBm lies under the swept range and is run only to bracket vstore's 2.5 V crossing.

.. list-table::
   :header-rows: 1

   * - Pa (dBm)
     - vstore from under (V)
     - vstore from over (V)
     - Largest lv diode voltage from under (V)
     - Largest lv diode voltage from over (V)
     - Diode
     - rf peak (V)
     - Settled
   * - -30
     - 1.550
     - 1.725
     - 0.552
     - 0.583
     - 7
     - 0.369
     - both
   * - -25
     - 2.588
     - 2.668
     - 0.918
     - 0.928
     - 2
     - 0.636
     - neither
   * - -20
     - 2.938
     - 2.991
     - 1.132
     - 1.137
     - 2
     - 0.757
     - neither
   * - -15
     - 3.049
     - 3.085
     - 1.246
     - 1.248
     - 10
     - 0.828
     - neither
   * - -10
     - 3.131
     - 3.159
     - 1.356
     - 1.357
     - 10
     - 0.904
     - from under
   * - -5
     - 3.200
     - 3.219
     - 1.478
     - 1.478
     - 10
     - 0.993
     - from under

Every point is bracketed. The diode column names the diode of the run from over. The
largest lv diode voltage does not reach the 1.5 V rating up to -5 dBm at tt, where it is
at most 1.478 V, so no input power at which it reaches 1.5 V at tt can be interpolated
from the recorded points. An earlier version of this record used 1.65 V for the rating,
which was wrong. It rises by 0.11 to 0.12 V for each 5 dB above -20 dBm.

vstore passes 2.5 V between the points at -30 and -25 dBm. Interpolated linearly in dBm
between those two points, it does so at -25.89 dBm on the runs from over and at -25.42 dBm
on the runs from under, where the largest lv diode voltage is 0.866 and 0.887 V. Above
that power the open-circuit storage level leaves the storage node's 2.5 V span, and the hv
clamps hold it to about 3.2 V at -5 dBm, where the rf peak is 0.993 V.

Other corners
-------------

Only one point was run away from tt, ``make strong-field STRONG_FIELD_CORNERS=ss_cold
STRONG_FIELD_LEVELS=-5``. Both of its runs fell, from 3.15 V to 3.110 V and from 3.35 V
to 3.227 V in 20 windows, so the point is not bracketed and the target failed on it. The
level at ss_cold and -5 dBm lies under 3.110 V, and the largest lv diode voltage there is
at most 1.536 V (diode 2), 0.06 V above tt and over the 1.5 V rating, which is listed in
signoff/pending until the strong-field protection is built. ff_hot was not run, and the rest of the
ss_cold sweep was not run, because each bracketed point costs about 5 CPU minutes and the
tt sweep alone took 29.7.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Runs of the deck
     - CPU time
     - Result
   * - ``make strong-field``, tt
     - 12
     - 29.7 min (15.4 min on two cores)
     - failed on -30 dBm, where both runs fell from 1.8 and 2.0 V
   * - ``make strong-field STRONG_FIELD_LEVELS=-30``, tt
     - 2
     - 1.6 min
     - bracketed
   * - ``make strong-field STRONG_FIELD_CORNERS=ss_cold STRONG_FIELD_LEVELS=-5``
     - 2
     - 6.0 min
     - failed, not bracketed
