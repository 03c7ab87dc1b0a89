Design review
=============

The plan was reviewed twice before and during the first transistor-level build, and the
builds and the plan's last section were reviewed after. Each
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
     - The net bench also holds the storage node at 1.45 V, the highest rising threshold allowed, and the project row net_at_threshold needs a positive net current there. The detector model draws the detector's supply current against vstore, fitted at each corner from a slow run of the schematic detector, so the model's 10 uF charge stalls where the multiplier's current meets that draw.
     - Row net_at_threshold, net bench at 1.45 V, extracted multiplier: 83.6 nA at tt, -23.1 nA at ss_cold, 78.4 nA at ff_hot, pending at ss_cold. Model bench, charge_time: 61.2 s at tt, 50.7 s at ff_hot, and at ss_cold the storage node stalls at 0.74 V with no charge time printed.

Review of the first build
-------------------------

After the first build landed it was read again, and single runs were repeated at the
corners. Figures below are from the extracted multiplier (trapezoidal integration at
10 ps on the pre-warped carrier) and the schematic detector, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - BR-1
     - With one inductor value an unloaded multiplier sees at most 0.372 V at rf at
       ss_cold, where 150 nA at 1.2 V needs about 0.69 V, and ff_hot is bounded alike.
     - high
     - No fix within the technique. ``make held-ceiling`` sweeps N, Cc, diode width and
       the well tie with one inductor and with the inductor retuned at each corner, and
       doc/attempts/held_current_analysis.rst records it. A fourth attempt from the sweep
       missed tt on the held bench and was not kept. The inductor was re-derived once
       for the extracted multiplier (110.7 nH).
     - Held bench, extracted: 155.6 nA at tt, 5.3 nA at ss_cold, 190.2 nA at ff_hot. The
       ff_hot figure is optimistic (BR-7). Sweep (schematic model): about 10 nA at the
       worst corner with one inductor, 61 to 75 nA at ss_cold retuned. Still open and
       listed.
   * - BR-2
     - RF figures moved with the time step at the detuned corners (gear: 12.2, 50.8 and
       71.8 nA at 10, 5 and 2 ps at ss_cold and -20 dBm).
     - high
     - The RF benches integrate with the trapezoidal rule, whose only error at a fixed
       step on the carrier is a known frequency warp, and the source is set to the
       frequency that the rule maps onto 2.45 GHz. The averaging windows count the
       source's cycles. The step is 10 ps, and ``make step-check`` repeats each RF
       bench at half of it.
     - Held bench, schematic, 10 and 5 ps: 164.74 and 164.74 nA at tt, 76.52 and 76.43 nA
       at ss_cold and -20 dBm (76.05 nA at 1 ps without the correction), 27.18 and 27.23 nA
       at ff_hot. At ss_cold and -25 dBm the sub-nanoamp figure reads 0.144 and 0.098 nA,
       which is not within 2 %. Extracted at tt: 155.54 and 155.56 nA. CPU time about 45 s
       a run at 10 ps. Net, extracted, 10 and 5 ps: 111.91 and 111.91 nA at tt, -23.49 and
       -23.31 nA at ss_cold, 122.44 and 122.33 nA at ff_hot at 1.2 V, and 83.63 and
       83.64, -23.13 and -22.96, 78.38 and 78.26 nA at 1.45 V (about 500 s a run at 10 ps).
       Stress, 10 and 5 ns, 10 us ramp: 1.0877, 1.2753 and 0.8650 V on both steps at tt,
       ss_cold and ff_hot; 1 ms ramp: 0.6620, 0.8927 and 0.4377 V on both steps (the 5 ns
       runs of the 1 ms ramp need more than the bench's 10 minutes and ran with 60).
       Function, extracted, 10 and 5 ps: 2.3266 and 2.3266 us at tt, 1.7565 and 1.7563 us
       at ff_hot, 3.8387 and 3.8391 us at ss_cold.
   * - BR-3
     - function at ss_cold stalled near 1.3 V below its 1.352 V rising threshold.
     - high
     - The detector draws 28.5 nA at 1.0 V at ss_cold, the rising threshold there is
       1.257 V, and the inductor retuned to the extracted multiplier leaves ss_cold much
       nearer resonance at -20 dBm (held 519 nA at 1.2 V, extracted).
     - Function bench, extracted multiplier: 2.33, 3.84 and 1.76 us at tt, ss_cold and
       ff_hot. Fixed.
   * - BR-4
     - The vsense divider of two hv diodes drew microamps at 2.5 V at ff_hot and lagged
       vstore by about 60 mV on the function ramp.
     - high
     - vsense is two thirds of vstore from three equal lv PMOS diodes, each in its own
       well and seeing at most 0.83 V, with a MIM across each element sized from the node
       loads so that a fast ramp divides like the DC stack. lv devices replace the plan's
       hv ones here, because a stack of hv diodes starves near 1.0 V. Own rows
       detector_draw, tap_error_fast and tap_error_slow.
     - draw bench at 2.5 V: 84.8, 62.3 and 121.9 nA (tt, ss_cold, ff_hot). Tap error on the
       0.3 V/us ramp: -5.9, +3.0 and -12.4 mV, and 0.32 mV at the end of the 1 ms ramp at
       ss_cold.
   * - BR-5
     - The falling threshold reached 1.000 V at ff_hot.
     - medium
     - A PTAT term near 0.3 V against the two-thirds divider cancels the diode's drift,
       so the rising threshold spreads 82 mV from ss_cold to ff_hot instead of 208 mV.
     - Threshold bench: pg_fall 1.085, 1.142 and 1.033 V, pg_rise 1.210, 1.257 and
       1.175 V. Mismatch at ss_cold in the sign-off run.
   * - BR-6
     - A coupling fault patched into the schematic alone would not move the extracted
       figures or the model.
     - high
     - tests/faults/coupling_to_gnd.patch ties the last coupling capacitor (XCC9, node9) to gnd in circuits/multiplier.spice and layout/multiplier.py alike, so LVS still matches and the extracted netlist carries the slip. Two [[fault]] entries use it.
     - In a patched copy, DRC clean and LVS matching, and the extracted held bench at tt gives -0.025 nA. signoff's faults check: with the slip held_current reads -0.012 to -0.93 nA at the three corners, and model_held_current fails at tt (the refitted model gives 6e-12 nA). held_current misses at ss_cold without the slip too, so the check refused it as a catch, and the held entry now fails the project row held_current_typical, the same figure at tt alone.
   * - BR-7
     - Extracted wire capacitors do not follow the capacitor corner.
     - medium
     - A pending row whose reason starts with 'tool:'. ``make scaled-wires`` runs the held
       bench on the extracted netlist with its wire capacitors scaled by 1.1 at ss_cold
       and 0.9 at ff_hot. In build/extracted/multiplier.spice the rf node carries 7.7 fF
       to the substrate, of which the five Metal5 bottom plates of the coupling capacitors
       make about 7.2 fF by the kit's area and perimeter figures, so the bottom plates are
       in the extraction.
     - make scaled-wires: 0.165 nA at ss_cold against 5.3 nA unscaled, and 16.1 nA at
       ff_hot against 190.2 nA unscaled. Still open and listed.
   * - BR-8
     - Model agreement at the detuned corners needs Ck within about 0.06 fF.
     - medium
     - The model bench fits Ck from the extracted multiplier's rf current at -24 and -26 dBm at 1.2 V with the bench's inductor and pad, starting from the fundamental's value and moving it within 2 % until the envelope form gives both currents. Fitting the rf loss in the same step was tried and slid at ss_cold to Ck at resonance with a large loss, so the loss comes from the rf conductance instead.
     - model_agreement, model bench: 0.76 % at tt, 0.40 % at ss_cold, 1.56 % at ff_hot. Fitted Ck 38.12, 39.46 and 36.65 fF against 38.29, 39.68 and 36.86 fF from the fundamental. A pytest shows 0.2 fF moving the envelope form's current by more than 20 % off resonance and under 5 % on it.
   * - BR-9
     - The planted hysteresis fault crashed the ss_cold threshold run.
     - medium
     - The threshold bench stops where pg first falls after the top of the triangle, on a
       100 nF store. The good design's thresholds moved by under 0.1 mV.
     - With the patch applied to a copy, hyst_mv 1.47, 2.09 and 0.52 mV at tt, ss_cold and
       ff_hot, so pg_hysteresis fails at every corner, schematic.

Review of the model build
-------------------------

After the corners, the drawn multiplier and the model landed, CI ran on a clean clone, the
netlists and benches were read, the kit's own DRC deck and the extraction were checked
outside signoff, and the model was run at a point outside its fit. Figures below are from
the five blocks extracted from their layouts, at the corner named, in the clean-clone run
of ``.ci/run`` named in the README, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - BR-10
     - The kit rates sg13_lv at 1.5 V from drain to source, and lv_diode_stress used
       1.65 V. The unloaded strong-field run at ss_cold and -5 dBm reached 1.536 V.
     - high
     - lv_diode_stress is held to 1.5 V. The datasheet and doc/strong_field.rst give the
       kit's ratings, and the ss_cold point at -5 dBm is listed in signoff/pending until
       the strong-field protection is built.
     - Stress bench: at most 1.088, 1.275 and 0.865 V at tt, ss_cold and ff_hot, on the 10 us ramp, against 1.5 V. Fixed for the row. The strong-field point is still open
       and listed.
   * - BR-11
     - With no load the storage node leaves its span near -25.4 dBm and reaches 3.2 V at
       -5 dBm.
     - high
     - The strong-field protection, the next step of the plan.
     - Not built yet.
   * - BR-12
     - The function figure could be met by a comparator that fired below the threshold
       window, and the storage level at the pg edge was never judged.
     - medium
     - The function bench prints the storage level at the pg edge (vstore_at_pg_v) and
       the mean storage slope from 1.05 V up to the edge (ramp_to_pg_v_us), and the own
       row pg_edge_level holds the level at or above 1.05 V at every corner. The
       datasheet states the overshoot on this fast ramp.
     - Function bench: vstore_at_pg_v 1.569, 1.558 and 1.469 V at tt, ss_cold and ff_hot, ramp_to_pg_v_us 0.265, 0.151 and 0.268 V/us. Fixed.
   * - BR-13
     - tap_error_slow read the tap once at 2.5 V, where the divider current is highest.
     - medium
     - The row now takes the worst tap error while the slow ramp crosses 1.0 to 1.45 V,
       pg edge included, at ss_cold. The slow run's store is 100 nF, because a 10 pF store
       stopped at the pg edge at tt once the divider was stacked.
     - Tap bench, ss_cold, 1 ms ramp: -17.4 mV (within 30 mV). Fixed.
   * - BR-14
     - The open switch conducts from vload into vstore through its drain junction once
       vload is 0.3 V above vstore.
     - medium
     - Stated, not blocked. The datasheet's application section gives the condition and
       the current, and the recorded row switch_reverse reads it at vload = vstore + 0.3 V
       with the store at 1.0 V. Blocking it takes two pass devices in series with a
       switched well, each twice as wide for the same 50 mV at 10 uA, for a case that
       arises only when the store sags below the tag's own decoupling while pg is low.
     - Switchload bench: 44.2, 2.4 and 763.9 nA at tt, ss_cold and ff_hot, with switch_drop
       at most 27.9 mV and switch_leakage at most 0.052 nA still met. Fixed by statement.
   * - BR-15
     - The model read 15 % high outside its fit at ss_cold, and its output equation with
       the transistors' own amplitude 18 % high at tt.
     - medium
     - The fit takes 0.2, 0.5, 0.8, 1.0 and 1.4 V at -25 dBm and -30, -27, -23 and -20 dBm
       at 1.2 V, never the judged point. The output equation gains the stage's transfer
       capacitance as a fourth constant, and Ck is fitted to the transistors' rf
       amplitude at every fit point. ``make model-range`` compares the envelope form with
       the extracted transistors at thirteen points that the fit never uses
       (doc/model_range.rst).
     - model-range: worst -6.5 % at tt, 15.5 % at ss_cold (3.9 nA at 1.3 V), -6.3 % at
       ff_hot, extracted multiplier. model_agreement 0.66, 12.49 and 3.62 % in the clean-clone run, met. Fixed.
   * - BR-16
     - The drawn blocks carried no no-fill markers.
     - medium
     - Each block's MIMs and the multiplier's rf trunk and capacitor rows carry the kit's
       no-fill markers in the copies that go to the chip. signoff's extraction reads the
       markers as block layers and loses 21.3 fF of the multiplier's wiring under them,
       so the signed-off GDS has none and a 'tool:' row is listed. The 'tool:' row for the
       extracted wire capacitors stays.
     - ``make nofill``: the kit's DRC with antenna rules flags only the global density
       minimums on every block (doc/review_runs.rst). Fixed in the chip's copies, still
       open (and listed) for signoff.
   * - BR-17
     - Devices lay outside the model's length range.
     - medium
     - Each long device is a series stack of 10 um units: the three divider diodes, the
       threshold generator's diode and sense devices, and the reference's start-up
       pull-up.
     - Detector benches at tt before and after, schematic: the rising threshold moved by
       4.8 mV and every other figure by under 1 % (doc/review_runs.rst). Fixed.
   * - BR-18
     - reference_starts passes at 1 nA, so a half-started reference would pass.
     - low
     - The startup bench holds a second reference at 2.5 V in its running state and
       prints the ramped reference's current as a share of it. The own row
       reference_settled needs at least half, after both ramps.
     - Startup bench: 0.99999 at every corner and both ramps. Fixed.
   * - BR-19
     - The application circuit did not name the inductor tolerance that the typical
       held figure needs.
     - medium
     - The datasheet's application circuit names 110.7 nH within 0.7 %.
     - Held bench against the inductor at tt, extracted: 147.1 and 145.4 nA at 1 % either
       side, 120.9 and 119.6 nA at 2 %, at least 150 nA from about 109.8 to 111.5 nH
       (make datasheet-runs). Fixed.

Review of the plan after the specification
------------------------------------------

The three steps after the specification were reviewed by reading and arithmetic across the
whole of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - AR-1
     - A limiter built to 1 fF at rf would take the extracted typical held figure under
       150 nA.
     - high
     - The limiter's budget is 0.5 fF with its wiring, judged on the extracted figure.
       It belongs to the strong-field protection.
     - Not built yet.
   * - AR-2
     - A clamp keyed from the reference is dead when the carrier switches on at full
       strength onto an empty store.
     - high
     - Two levels of clamp, one needing no bias. It belongs to the strong-field
       protection.
     - Not built yet.
   * - AR-3
     - Once the comparator and the reference are drawn, their faults patched only into the
       schematics would escape.
     - high
     - tests/faults/hysteresis_polarity.patch and tests/faults/dead_reference.patch edit
       the layout script as well as the schematic. The hysteresis fault's entry in
       signoff/comparator.toml builds the layout, and ``make dead-reference`` builds the
       copy's layouts and checks LVS of the faulted reference.
     - Faults check of signoff/comparator.toml: caught, 1 of 1, with hyst_mv 1.4, 2.1 and 0.3 mV at tt, ss_cold and ff_hot. make dead-reference: LVS
       matches, quiescent and loop print iref_na near 7e-5 nA and no figure. Fixed.
   * - AR-4
     - A block configuration that lists only its own layout simulates the other blocks'
       schematics, which have lost their wire loads.
     - medium
     - Every configuration lists every drawn block that its bench holds, with its layout.
       switch.toml lists all five.
     - signoff/switch.toml: function_typical 2.11 us at tt. Fixed.
   * - AR-5
     - Run one after another, the configurations would take CI to about 38 minutes.
     - medium
     - ``make signoff`` runs the configurations side by side, the whole IP's on six cores
       and each block's on one, and ``make cputime`` totals each configuration.
     - CI time in the README. The clean-clone run took 27 minutes on 8 cores. Fixed.

Review of the drawn detector
----------------------------

After the four detector blocks were drawn, CI ran on clean clones on another machine, and the
stops at pg and ready edges were traced with ngspice under a floating-point trap.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DD-1
     - The draw bench at tt with the third pg_rise_sigma attempt's mirror stopped at
       534.2 us as ready rose, with vstore NaN. The kit's compiled PSP103 has no voltage
       limiting, so a Newton iterate on a long step across a regenerative edge runs away
       to NaN, and ngspice retries from it. Stores, solver, tolerances and a 5 nm device
       shift only moved which run stopped.
     - high
     - benches/edge_guard.va on every detector bench: the step is at most 1 us while a
       switching node lies between its rails, and no watched node moves more than 20 mV
       in a step. Away from the edges the benches take longer steps. The stores are
       chosen by the ramps they shape (1 nF, the tap bench 10 pF), and the comparator's
       shifted device is centred again.
     - make edge-robustness, extracted: all 390 runs finish at every corner, the third
       attempt's draw bench and the hysteresis fault included, and no figure moves by more
       than 0.44 of its tolerance (doc/review_runs.rst). Fixed.
   * - DD-2
     - pg_rise_sigma read 30.13 mV against 30 mV, about 30.7 mV pooled over 120 samples,
       with one seed in four passing. The first attempt met it but moved both thresholds
       63 mV, because the threshold generator's mirror units changed while the
       reference's did not. The 30.13 mV extracted against 20.2 mV on the schematics on
       one seed were different draws, since signoff renumbers devices.
     - high
     - make contributions keeps one group's mismatch at a time (doc/mismatch.rst). The
       reference's PMOS diode carried 47 % of the variance, its NMOS diode and pair 30 %,
       the threshold generator's mirror 20 %. The PMOS mirror in both blocks and the
       NMOS diode are four stacks of four 1 by 5 um units, the reference's unit, so the
       copy holds by construction. The pair has sixteen units against the diode and the
       reference's PTAT resistor eight units, which keeps the current. The threshold
       generator's PTAT units are 2.5 % longer, which restores the thresholds.
     - make pooled-sigma, extracted, ss_cold: 12.08 mV on the fixed seed, 14.43 mV pooled
       over 120 samples, every sample from 1.233 to 1.303 V (doc/pooled_sigma.rst).
       Fixed.
   * - DD-3
     - CI failed on a slower machine: a stress run passed its 10 minute time-out. CI
       started ten runs whatever the core count, and the switch's configuration reran the
       whole IP's function run and every block's DRC.
     - high
     - The stress bench steps 0.1 us away from the edges. make signoff starts no more
       runs than nproc, with every configuration in turn on all cores below four.
       switch.toml runs switch_drop on the switch alone and reference.toml its start-up
       on the reference alone, each with one layout. Each bench's minutes is at least
       five times its longest run.
     - make cputime after the clean-clone run: 4,676 s of benches over all configurations
       (the whole IP's alone 7,329 s before), about 2,338 s on 2 cores, 21.5 minutes on 8
       cores. The longest run, function at ss_cold, took 721 s against 75 minutes. Fixed.
   * - DD-4
     - On a machine whose python3 is externally managed, .ci/run stopped at its first
       pip install.
     - medium
     - The packages live in build/venv, built by make from requirements.txt, and .ci/run
       installs Debian's venv package where it is missing.
     - .ci/run on a clean clone with /usr/bin first on PATH and HOME empty: the environment
       came from Debian's python3 and the run passed. Fixed.
   * - DD-5
     - make printed the sizing script's 112.7 nH while circuits/inductor.spice holds
       110.7 nH.
     - low
     - The sizing print names both, the schematic estimate and the inductor re-derived
       from the extracted multiplier's Ck at tt, read from circuits/inductor.spice.
     - make sizing prints both lines. Fixed.
   * - DD-6
     - A step bound taken from the nominal runs would leave the mismatch samples' edges
       unguarded, over 3.6 ms of the triangle at ss_cold.
     - high
     - The guard reads the detector's own nodes, so it follows every sample's edges.
     - make edge-robustness: the 30 ss_cold samples with the store moved and the step
       halved, and the hysteresis fault's threshold runs, all finish. Fixed.
   * - DD-7
     - The tap bench's slow ramp stopped at tt on a 10 pF store at a 0.1 us step, and the
       startup bench kept 1 nF to spare a NaN.
     - high
     - The guard bounds the step by the watched nodes' own slope, and the failing case
       runs through. Both tap rows now run on 10 pF, and each store has a reason from its
       ramp.
     - make edge-robustness, extracted: the slow ramp at tt on 10 pF reads -27.39 mV of
       tap_error_slow and moves by at most 0.038 mV. Fixed.
   * - DD-8
     - The listed crossing at ff, 70 C with slow passives read below 0.98 V only because
       the threshold triangle ended before the store reached its foot.
     - medium
     - The triangle's foot holds 0.8 V for ten time constants of the store, so a falling
       threshold down to 0.8 V is read.
     - make crossings, extracted: the falling threshold there reads 0.931 V against
       1.02 V, with the rising one at 1.128 V and a hysteresis of 197.9 mV, 56 mV more than
       at ff_hot and the comparator's own. The lift of about 90 mV that it needs would leave
       the rising thresholds about 70 mV inside their window where they are now 130 mV
       inside, and with the extra hysteresis untraced it might not move the falling
       threshold as computed, so the crossing stays listed (doc/crossings.rst). Fixed as
       a measurement, the miss listed.
   * - DD-9
     - A fixed-seed sigma of 24 mV from 30 samples still has about an 11 % chance of
       reading over 30 mV on a redraw, and any netlist change redraws.
     - medium
     - The row is judged on the fixed seed at most 24 mV and on the sigma pooled over 120
       samples at most 22.5 mV, with every sample inside the window, by make pooled-sigma.
     - make pooled-sigma, extracted: seeds fixed, 2, 3 and 4 read 12.08, 18.21, 13.15 and
       13.52 mV, 14.43 mV pooled. Fixed.
   * - DD-10
     - A virtual environment used only by .ci/run's own lines would leave signoff's model
       bench on the system's python3.
     - medium
     - The Makefile exports PATH with build/venv/bin first, and .ci/run does the same for
       every step.
     - The same run: the model bench printed model_agreement 0.66, 12.49 and 3.62 % at tt,
       ss_cold and ff_hot, and the coupling fault's model entry was caught. Fixed.
   * - DD-11
     - At ss_cold model_agreement was judged on an unsettled held run, 5.31 nA against 4.77 nA settled.
     - high
     - Held runs go on until settled, read between carrier crossings. Model refitted.
     - Model bench, ss_cold: 12.11 %. Fixed.
   * - DD-12
     - On the schematics pg rose up to three times at the rising threshold, and no bench counted edges.
     - medium
     - Edge-count rows on both views. A weak pgb keeper in the comparator.
     - Edges bench: one rise and one closing everywhere. Fixed.
   * - DD-13
     - The datasheet gave the rf pad as about 10 fF, though benches use the kit's corner-following capacitor and the match is tuned to that pad.
     - low
     - The pad row states both.
     - Document only. Fixed.
