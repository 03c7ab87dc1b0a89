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
     - @DR1@
   * - DR-2
     - With L frozen at its typical value, ss_cold raises the diode drop by about
       80 mV and detunes the match, so the held current falls to 30 to 75 nA.
     - high
     - The sizing script evaluates all three corners with one L. The diodes have the
       n-well tied to the gate and the channel length at the minimum of the slow and
       cold threshold. Estimated loads use cparasitic, so they follow the cap corner.
     - @DR2@
   * - DR-3
     - The rf pad was missing from Ck.
     - medium
     - A 10 fF TopMetal2 pad is counted in Ck and loads rf in every RF bench.
     - @DR3@
   * - DR-4
     - Two Vgs terms in the rising threshold give a drift of -1.3 to -2.5 mV/K that
       no PTAT term can cancel.
     - high
     - Exactly one Vgs term enters the threshold, and the rest is PTAT or a ratio of
       the storage node.
     - @DR4@
   * - DR-5
     - In cold start a starved threshold stack reads above threshold and pg rises
       onto the tag.
     - high
     - A ready flag enables the pg pull-up, and an always-on pull-down holds pg low
       until then.
     - @DR5@
   * - DR-6
     - Benches started inside the hysteresis band let the operating point choose the
       mode, and pg starting high gives a false pass.
     - high
     - The falling threshold is aimed at 1.02 V or more. quiescent and net ramp the
       storage node up from 0 V. function sets .ic at accumulate, prints pg_start_v
       and gives no t_close_us when pg starts high.
     - @DR6@
   * - DR-7
     - A failed operating point becomes a transient from zero, and the quiescent row
       then passes on leakage.
     - high
     - quiescent, loop, net and function print iref_na and give no figure when the
       reference is not running. No bench uses uic.
     - @DR7@
   * - DR-8
     - At -20 dBm with a light load the storage node and the lv diodes pass their
       ratings.
     - medium
     - The function run stops once vload reaches 90 % of vstore. The strong-field
       sweep is a make target.
     - @DR8@
   * - DR-9
     - The 10 uF charge needs 10^11 carrier cycles, and RF benches cost more CPU time
       than planned.
     - medium
     - The model gets an envelope form. The CPU time of each bench is recorded.
     - @DR9@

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
     - @SR1FIX@
     - @SR1@
   * - SR-2
     - A fast storage ramp with RF off leaves the multiplier nodes near 0 V, so the
       last lv diode sees almost the whole storage voltage.
     - medium
     - @SR2FIX@
     - @SR2@
   * - SR-3
     - The load switch had no rated current, so a switch of 1 MOhm passed every row.
     - medium
     - @SR3FIX@
     - @SR3@
   * - SR-4
     - A moving triangle adds the detector's delay to the measured hysteresis.
     - medium
     - @SR4FIX@
     - @SR4@
   * - SR-5
     - At -25 dBm the storage node can stall below the rising threshold while the net
       current at 1.2 V looks healthy.
     - medium
     - @SR5FIX@
     - @SR5@
