Design review
=============

The plan was reviewed twice before and during the first transistor-level build. Each
finding below gives the failing case, its severity, the fix that the design carries
(or the reason for none), and the run that covers it with that run's latest result.
Results name the run that made them: schematic, corner and bench.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR-1
     - The paper's small-signal input resistance, equation (18), gives 24 to 32 kOhm
       at N = 8 and 150 nA, so the match would be sized for a boost that never comes.
     - high
     - The sizing script uses the large-signal form Rin = Vin / (2 N IL) (1 + Cs/Cc)^2.
       Equation (18) stays as the small-signal figure.
     - A sizing test gives 230 kOhm at N = 8, 150 nA and 0.55 V (passes). The held bench reads rin_kohm 187 and ck_ff 37.5 at tt, against the script's 186 kOhm and 37.4 fF.
   * - DR-2
     - With L frozen at its typical value, ss_cold raises the diode drop by about
       80 mV and detunes the match, so the held current falls to 30 to 75 nA.
     - high
     - The sizing script evaluates all three corners with one L. The five diodes into
       hold nodes have the n-well tied to the gate, which lowers their drop by about
       55 mV. The five into coupled nodes keep the well on their hold-side source, so no
       well loads rf. The drop is flat in l, so l is the minimum. Estimated loads use
       cparasitic, so they follow the cap corner.
     - Held bench with one inductor, schematic: 164.3 nA at tt, 0.049 nA at ss_cold and 28.4 nA at ff_hot. The row is unmet at two corners after three recorded attempts (doc/attempts) and stays pending. The sizing test of held current against Ck moved by 5 % passes. The Cm sweep target is not built yet.
   * - DR-3
     - The rf pad was missing from Ck.
     - medium
     - A 10 fF TopMetal2 pad is counted in Ck and loads rf in every RF bench.
     - Held at tt with the pad load: 164.3 nA. The pad loads rf in the held, net and function benches.
   * - DR-4
     - Two Vgs terms in the rising threshold give a drift of -1.3 to -2.5 mV/K that
       no PTAT term can cancel.
     - high
     - Exactly one Vgs term enters the threshold, and the rest is PTAT or a ratio of
       the storage node.
     - Threshold bench, schematic: 1.253 V at tt, 1.352 V at ss_cold, 1.144 V at ff_hot. Mismatch at ss_cold, 30 samples: 1.315 to 1.392 V with sigma 21.1 mV (rows pg_rise_mismatch and pg_rise_sigma met). Hand runs at ss 70 C and ff 0 C gave 1.266 V and 1.214 V.
   * - DR-5
     - In cold start a starved threshold stack reads above threshold and pg rises
       onto the tag.
     - high
     - A ready flag enables the pg pull-up, and an always-on pull-down holds pg low
       until then.
     - Startup bench, both ramps, every corner: pg_max_v at most 0.188 V and the reference running (iref_na 5.2 to 13.1). The creep bench (0 to 1.1 V in 40 ms) at every corner: pg_max_v at most 0.073 V.
   * - DR-6
     - Benches started inside the hysteresis band let the operating point choose the
       mode, and pg starting high gives a false pass.
     - high
     - The falling threshold is aimed at 1.02 V or more (row pg_fall). quiescent ramps
       the storage node up from 0 V. function and net set .ic at accumulate, function
       prints pg_start_v and gives no t_close_us when pg starts high, and net repeats a
       run from spend when its held level lies above the rising threshold.
     - The falling threshold is 1.127 V at tt and 1.237 V at ss_cold but 1.000 V at ff_hot, so the row pg_fall is pending. The opposite-state runs (doc/review_runs.rst) keep the mode, and function gives no t_close_us from a start with pg high. The net bench does not ramp from 0 V as planned, because a ramp left the multiplier chain still pumping up after 6 us of carrier (-34.5 nA at tt, drifting).
   * - DR-7
     - A failed operating point becomes a transient from zero, and the quiescent row
       then passes on leakage.
     - high
     - quiescent, loop, net and function print iref_na and give no figure when the
       reference is not running. No bench uses uic.
     - make dead-reference: quiescent and loop on a copy without start-up print no figure (doc/review_runs.rst).
   * - DR-8
     - At -20 dBm with a light load the storage node and the lv diodes pass their
       ratings.
     - medium
     - The function run stops once vload reaches 90 % of vstore. The strong-field
       sweep is to be a make target.
     - The function bench stops at closure. The strong-field target is not built yet and is pending.
   * - DR-9
     - The 10 uF charge needs 10^11 carrier cycles, and RF benches cost more CPU time
       than planned.
     - medium
     - The model is to get an envelope form. The CPU time of each bench is recorded.
     - CPU time per bench is in the README. The envelope model is not built yet and is pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - SR-1
     - ready defined as a current ratio goes high on a starved reference while the
       storage node creeps up slowly, and no bench ramps slowly enough to show it.
     - high
     - ready needs the PTAT drop at vref to reach an absolute level before it can rise, and a quarter-unit pull-up loses to a sink fed four times harder while the reference is weak. The creep bench ramps the storage node from 0 to 1.1 V in 40 ms.
     - Row pg_low_creep, every corner: pg_max_v 0.036 V at tt, 0.073 V at ss_cold, 0.027 V at ff_hot. ready rose at 0.82 to 0.88 V of vstore in hand runs of the creep and startup benches.
   * - SR-2
     - A fast storage ramp with RF off leaves the multiplier nodes near 0 V, so the
       last lv diode sees almost the whole storage voltage.
     - medium
     - hv PMOS clamps from hold node to hold node bound each lv diode to one clamp drop and one forward drop. They see 0.24 V in normal operation and load no coupled node.
     - Row lv_diode_stress, stress bench on lesrec with rf off: at most 1.281 V (ss_cold, 10 us ramp) against 1.65 V. The held current at tt stayed at 164.3 nA.
   * - SR-3
     - The load switch had no rated current, so a switch of 1 MOhm passed every row.
     - medium
     - The switch is rated for 10 uA with at most 50 mV of drop at vstore = 1.05 V, and at most 1 nA off-state leakage into a grounded vload at vstore = 2.5 V.
     - Rows switch_drop and switch_leakage, switchload bench: drop 23.2, 29.5 and 19.4 mV, leakage 0.0006, 0.00001 and 0.052 nA at tt, ss_cold and ff_hot.
   * - SR-4
     - A moving triangle adds the detector's delay to the measured hysteresis.
     - medium
     - The storage node moves at 0.03 mV/us through the 1.0 to 1.5 V window of the threshold bench, and a make target repeats the run at half the slope.
     - make half-slope at tt: 126.04 mV at the bench slope and 125.19 mV at half of it.
   * - SR-5
     - At -25 dBm the storage node can stall below the rising threshold while the net
       current at 1.2 V looks healthy.
     - medium
     - The net bench also holds the storage node at 1.45 V, the highest rising threshold allowed, and the project row net_at_threshold needs a positive net current there. The detector model with its fitted supply current is not built yet.
     - Row net_at_threshold, net bench at 1.45 V: 82.0 nA at tt, -27.7 nA at ss_cold, -90.7 nA at ff_hot. The row is pending.
