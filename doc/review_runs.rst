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
