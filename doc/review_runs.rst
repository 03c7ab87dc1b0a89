Review runs
===========

These runs stand outside CI, each as a make target, at the corner named. Where a section
does not say otherwise, its figures are from the schematics.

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
removes the reference's start-up in its schematic and its layout script alike, builds the
copy's layouts, checks LVS of the faulted reference, and runs quiescent and loop at tt on
the extracted blocks. LVS matched, quiescent printed iref_na 7.0e-5 nA and loop 6.7e-5 nA,
and neither printed its figure (iq_na, peak_gain_db), as intended. The same benches on the
unfaulted tree print 43.77 nA and -8.92 dB.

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

Comparator input common mode
----------------------------

The first comparator read a 30 to 42 mV offset at 0.35 V input common mode at ss_cold in
hand runs, when its inputs sat at half of vstore. No run of the rebuilt comparator at that
common mode was made, because it never decides there. Its inputs sit at two thirds of
vstore, so the lowest common mode at which pg changes state is at the falling threshold
at ff_hot, 0.689 V (1.033 V on vstore), and the highest rising threshold of the mismatch
samples puts it at 0.875 V. The threshold bench measures the whole chain at exactly these
levels at every corner and in the 30 samples at ss_cold, so the comparator's offset there
is inside pg_rise, pg_fall, pg_rise_mismatch and pg_rise_sigma. Below them, ready rises
between 0.82 and 0.90 V of vstore (common mode 0.55 to 0.60 V), and from there pg must
stay low, which the rows pg_low_below_0v9 (at most 0.202 V) and pg_low_creep (at most
0.078 V) hold at every corner on the 10 us, 1 ms and 40 ms ramps.

rhigh warning at high storage voltage
-------------------------------------

The first build's stress runs printed the kit's OSDI warning that V(i1,c) of the rhigh
resistors exceeded the model's vmax. With the rebuilt threshold generator the warning does
not appear. The decks of one clean-clone sign-off run were run again by hand with ngspice's
error output kept: stress at every corner on both ramps, startup on both ramps, draw at
2.5 V, switchload, creep and the nominal threshold runs, all at tt, ss_cold and ff_hot.
None printed the warning, and their figures equalled the sign-off run's. A lone rhigh of
the reference's size with 0 to 5 V from its terminal to its body, at tt, printed none
either, so the bound lies above anything the storage span can put across these resistors.

Devices within the model's range
--------------------------------

The kit's MOS models cover lengths up to 10 um. The threshold divider's lv diodes (40 um),
its diode and sense devices (20 um) and the reference's start-up pull-up (20 um) became
series stacks of 10 um units before the blocks were drawn. The detector's benches ran at
tt on the schematic before and after, with every other block as it was.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - threshold, vrise_v / vfall_v / hyst_mv
     - 1.2104 / 1.0852 V / 125.11 mV
     - 1.2152 / 1.0901 V / 125.08 mV
   * - startup, iref_na, both ramps
     - 7.6186
     - 7.6186
   * - startup, pg_max_v, 10 us / 1 ms
     - 0.160 / 0.090 V
     - 0.160 / 0.090 V
   * - quiescent, iq_na
     - 43.769
     - 43.771
   * - loop, peak_gain_db
     - -8.915
     - -8.915
   * - draw, draw_na
     - 84.78
     - 85.27
   * - tap, tap_error_mv (fast)
     - -5.88
     - -6.03
   * - creep, pg_max_v
     - 0.0377
     - 0.0377

The rising threshold moved by 4.8 mV, and every other figure by under 1 %. The slow tap
run stopped at tt after the change (doc/failures.rst) and runs with a 100 nF store since.

The kit's DRC on each block
---------------------------

``make nofill`` builds each drawn block as it goes to the chip, with the kit's no-fill
markers over its capacitors and the multiplier's rf trunk, into build/nofill/, and runs the
kit's own deck on each, run_drc.py with its antenna rules on one thread (``--antenna --mp=1
--density_thr=1``). signoff's DRC is the same deck without its density and antenna parts.
signoff's GDS carries no markers, because its extraction reads them as block layers and
loses the wiring capacitance beneath them (listed in signoff/pending).

.. list-table::
   :header-rows: 1

   * - Block
     - Rules flagged
   * - multiplier
     - AFil.g, GFil.g, M1.j, M2.j, M3.j, M4.j, TM2.c
   * - reference
     - AFil.g, GFil.g, M1.j, M2.j, M3.j, M4.j, M5.j, TM1.c, TM2.c
   * - threshold
     - AFil.g, GFil.g, M1.j, M2.j, M3.j, M4.j, M5.j, TM1.c, TM2.c
   * - comparator
     - M1.j, M2.j, M3.j, M4.j, M5.j, TM1.c, TM2.c
   * - switch
     - AFil.g, GFil.g, M1.j, M2.j, M3.j, M4.j, M5.j, TM1.c, TM2.c

Each flagged rule is a global minimum density (active, poly, each metal), which a lone
block cannot meet and chip-level fill does. No antenna rule and no other rule was flagged.
The same rules were flagged on each block without the markers.

Edge robustness
---------------

``make edge-robustness`` runs each detector bench of signoff/lesrec.toml at every corner of
its rows, extracted, four times: as it stands, with its store 1 % smaller and 1 % larger,
and with its largest step and the time-step guard's step at the edges both halved. The
threshold bench's runs include the 30 ss_cold mismatch samples each time. It adds the tap
bench's slow ramp at tt on its 10 pF store (the recorded failing case), the reference's own
start-up deck from signoff/reference.toml, the threshold bench on a copy with
tests/faults/hysteresis_polarity.patch applied, and the draw bench on a copy whose circuits/
and layout/ are those of the third pg_rise_sigma attempt (commit cfc97e4, threshold mirror
units of w=2.3u l=10u). A moved run passes when every row value of its unmoved run is there
and lies within 0.5 % of it, or within 0.5 mV, 0.05 nA or 0.05 dB where that is larger.

All 390 runs finished, and no figure moved outside its tolerance. The target also reads
every run's ngspice log for a stopped simulation. That check was added after this run and
then read its 390 logs, with no stop among them. The run took 3,968 s of
run time, 18 minutes on 7 cores. Each line gives the largest move of any row value as a
share of its tolerance.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Largest move
   * - threshold, with 30 samples
     - 132
     - 0.002 mV of pg_hysteresis (0.00)
   * - draw
     - 12
     - none to 6 digits
   * - tap
     - 16
     - +0.22 mV of tap_error_fast at ss_cold, store 1 % smaller (0.44)
   * - tap, slow ramp at tt on 10 pF
     - 4
     - -0.038 mV of tap_error_slow, step halved (0.08)
   * - startup
     - 24
     - 0.025 mV of pg_low_below_0v9 (0.05)
   * - reference start-up alone
     - 24
     - none to 6 digits
   * - creep
     - 12
     - 0.017 mV of pg_low_creep at ss_cold (0.03)
   * - quiescent
     - 4
     - 0.0001 nA (0.00)
   * - stress, no store
     - 12
     - 0.01 mV of lv_diode_stress (0.00)
   * - loop, no store, 80 points a period
     - 6
     - 0.0023 dB at ff_hot (0.05)
   * - threshold with the hysteresis fault, with 30 samples
     - 132
     - 2.0 mV of one sample's rising threshold, step halved (0.33)
   * - draw on the third attempt's circuits
     - 12
     - none to 6 digits

With the hysteresis fault, every run finishes at every corner, ss_cold included, where the
run once stopped. It reads pg_hysteresis -209.9, 2.4 and 1.0 mV at tt, ss_cold and
ff_hot, so the fault is caught. The draw bench on the third attempt's circuits, which
stopped at tt at 534.2 us before the guard, reads 85.29, 62.50 and 123.50 nA.

The decks with the guard were also run against the decks before it, at every corner with
the 30 samples (threshold, draw, tap, startup, creep, quiescent, stress and loop), on the
comparator as drawn before its ready gate device was centred. Every figure agreed within
the same tolerances, pg_rise_sigma at 30.126 against 30.132 mV, but for two.
tap_error_slow moved from -17.38 to -17.67 mV with its store from 100 nF to 10 pF, and
pg_low_below_0v9 on the 10 us ramp from 0.0916, 0.1117 and 0.0589 V to 0.0941, 0.1162 and
0.0601 V at tt, ss_cold and ff_hot, because the old 0.1 us step missed the peak (doc/failures.rst).
With the centred device the comparator's extraction renumbers its devices, which redraws
the 30 samples: pg_rise_sigma reads 30.86 mV and single samples move by up to 19 mV, while
every corner figure stays within its tolerance.

The run above was on the smaller mirrors. ``make edge-robustness`` was run again on the
mirrors of four stacks of four units, the pair of sixteen and the recentred thresholds, with
the same 390 runs. All finished, no log showed a stopped simulation, and no figure moved
outside its tolerance. The largest moves were 0.25 mV of tap_error_fast at ss_cold with the
store 1 % smaller (0.50 of the tolerance), 0.18 mV of pg_hysteresis at ff_hot on the
hysteresis fault's copy with the step halved (0.35), and 0.11 mV of the slow tap ramp at tt
with the step halved (0.23). Every other bench moved by under 0.07 of its tolerance. The run
took 7,698 s of run time, 40 minutes on 8 cores, about twice the first, as the larger
extracted blocks make every detector bench slower.

After the comparator got its pgb keeper, and the edges bench joined the target's benches,
only the threshold and edges benches were run again, by ``python -m analysis.edge_robustness
--benches threshold edges``, each with its 30 samples, 264 runs. All finished, no log
showed a stopped simulation, and no figure moved outside its tolerance: the thresholds
moved by at most 0.01 mV, and every count of the edges bench stayed the same. The other
benches of the target were not run again on the keeper.
