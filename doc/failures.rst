Design failures
===============

Each entry gives what was seen, its cause, the fix and the run that showed it. All runs
are schematic runs of the first transistor-level build.

Multiplier and held bench
-------------------------

Held current far low after each resize
   The held bench read 0.27 nA and 0.1 nA at tt after the stages were resized. The
   inductor still had the value of the previous size, so the match was detuned. The
   inductor is now recomputed from the ck_ff that the held bench measures. Shown by the
   held bench at tt.

Resonance shifted by the time step
   With a 10 ps step the held bench read ck_ff 1 % high, which moved the best
   inductor by about 2 %, and the held current falls about 17 % for 2 % of L. The step
   is capped at 2 ps. Shown by the held bench at tt at both steps.

Measure past the end of a run
   A meas whose window lies past the end of the run printed a value of 0, which would
   be read as a figure. The held bench checks the end time before it prints. Shown by a
   held run cut short at tt.

Stop time printed with six digits
   The end-time check compared the stop time passed as text, which has six digits, and
   failed on a run of 4000 cycles. It now compares within a tenth of a cycle. Shown by
   the held bench at tt.

Worst corner ranked on picoamps
   Ranking designs by the held current at the worst corner chose between designs on a
   few picoamps at ss_cold. The sizing script now ranks first by the number of corners
   that meet 150 nA, then by the input power that the worst corner needs. Shown by the
   sizing script.

Time step too small in the stress bench
   The rf tank stopped with a time step too small when the detector switched (ss_cold
   at 64 us, tt at 0.5 ms of the 1 ms ramp) with steps of 0.1 to 1 us. The step is
   capped at 10 ns. Shown by the stress bench at tt and ss_cold.

Last lv diode overstressed by a storage ramp
   With rf off, a 0 to 2.5 V storage ramp left the multiplier nodes low and put 2.46 V
   (tt, 10 us ramp) across the last lv diode. hv PMOS clamps from hold node to hold node
   now bound each lv diode to one clamp drop and one forward drop. Shown by the stress
   bench at every corner.

Reference and threshold generator
---------------------------------

Start-up stack too slow
   A start-up pull-up of 16 gate-grounded devices of 100 um each was slowed by its own
   channel RC and caused a time step too small. It was replaced by a pull-up that a
   sense mirror cuts off once the core runs. Shown by the startup bench at tt.

Core starved by its start-up
   A start-up that clamped pbias to nbias kept the core starved up to 1.3 V at ss_cold.
   The start-up now pulls pbias to gnd. Shown by the startup bench at ss_cold.

ready glitch
   An early ready circuit rose to 0.82 V at vstore 0.95 V at ss_cold, from a race
   between two equally starved mirrors. ready now needs the PTAT drop at vref to reach
   an absolute level, and the race is four to one. Shown by the startup bench at
   ss_cold.

Scaled mirror devices off the unit current
   Single devices scaled from the unit (w=2u l=10u) carried 30 to 60 % more current
   than the unit at the same gate voltage. Mirrors are now series and parallel
   combinations of unit devices, which match within 1 %. Shown by a DC run at tt.

Time step too small at fast edges
   ngspice stopped with a time step too small at the pg and ready edges at tt 70 C,
   tt 0 C and ff 0 C. The detector benches now hold the storage node with 1 nF behind
   the 1 kOhm source, which keeps the ramp shape. Shown by the startup bench at those
   crossings.

Loop gain off by 1 dB
   The transient loop measurement read up to 1 dB wrong until the mean was removed
   before the sums and the step was limited to a fortieth of a period. Shown by the
   loop bench at tt against an ac run.
