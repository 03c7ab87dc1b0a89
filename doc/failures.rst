Design failures
===============

Each entry gives what was seen, its cause, the fix and the run that showed it. Runs of
the first transistor-level build are schematic, and later runs of benches that hold the
multiplier are on its extracted netlist.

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
   The stress run stopped with a time step too small when the detector switched (ss_cold
   at 64 us, tt at 0.5 ms of the 1 ms ramp) with steps of 0.1 to 1 us. The step was
   capped at 10 ns, which made a 1 ms run take 300 s. The cause was not the rf tank but
   the detector's edges (see the stops at pg and ready edges below). The bench now
   carries the time-step guard and takes 0.1 us away from the edges, and the figures
   agree within 0.1 mV. Shown by the stress bench at every corner, extracted.

Last lv diode overstressed by a storage ramp
   With rf off, a 0 to 2.5 V storage ramp left the multiplier nodes low and put 2.46 V
   (tt, 10 us ramp) across the last lv diode. hv PMOS clamps from hold node to hold node
   now bound each lv diode to one clamp drop and one forward drop. Shown by the stress
   bench at every corner.

Shunt MIM under the area rule
   The smallest square MIM of the schematic, 1.14 um on a side, failed MIM.f in DRC,
   because 1.2996 um2 is under the 1.30 um2 minimum area. It is drawn 1.14 by 1.15 um,
   which LVS matches within its 1 % size tolerance. Shown by the drc check of
   signoff/multiplier.toml.

Extracted Ck above the estimate
   The first drawn multiplier read ck_ff 40.5 fF and 0.72 nA at tt, because each coupled
   node carried 2.8 fF of wiring against the 1.5 fF estimate. The diodes were turned so
   that each coupled node runs straight up to its capacitor, and the gnd rail was moved
   away from the coupled nodes, which gave 38.1 fF. Shown by the held bench on the
   extracted multiplier at tt.

Held current read before the chain settled
   At ss_cold the held bench accepted its third window of 1000 cycles when it lay within
   0.5 nA and 2 % of the second, and read 5.31 nA while the chain was still falling by
   about 2 % a window. Settled, the extracted chain there gives 4.77 nA after 15,000
   cycles. The model bench took its fit points and its judged point from the same bench,
   so the model was fitted to unsettled currents (2.81 nA at 1.4 V against 2.39 nA
   settled), and its 5.97 nA read 12.49 % above the unsettled figure and 25.0 % above the
   settled one. The held bench now runs on, up to 40 windows, until its last two
   changes are each within 0.2 % of the current and the geometric tail that they leave
   is within 1 %, and prints no current otherwise. The model bench judges each run again
   by the same rule, and its row model_agreement_settled fails where the judged run has
   not settled. Refitted from the settled points, the model agrees within 12.11 % at
   ss_cold. Shown by the model bench at ss_cold.

Held windows cut through the carrier's current
   While the held bench ran on past 3,000 cycles, its windows at -30 dBm read a sawtooth
   of about 2 % that repeated every five windows, and past 10 us swings of 20 %. The
   window ends reached meas as text with six digits, so each window gained or lost part
   of a step, and the current into the held source carries microamps at the carrier
   around its nanoamps. Five windows of 1000 cycles hold 204,484.007 steps of 10 ps, so
   the cut repeats every five windows, and past 10 us six digits no longer resolve a step.
   The bench now integrates the held current on a charge node and reads each window
   between two rising crossings of the source at half its amplitude, where the carrier's
   part of the charge is the same. Shown by the held bench at tt and ss_cold at -30 dBm,
   run for 40 windows.

Held run stopped short at its thirtieth pause
   A held run from the operating point at ss_cold ended at its thirtieth window with "run
   stopped short of the window's end", though the simulator had not stopped. Past 10 us
   the pause time reaches ngspice as text with six digits, up to 50 ps early, and the
   check allowed a tenth of a cycle, 41 ps. It now allows a quarter of a cycle, and the
   window's last crossing still lies 0.42 cycles before the pause. Shown by the held bench
   by hand at ss_cold.

Leaking multiplier never settled
   With the planted coupling capacitor on gnd the multiplier only leaks, tens of picoamps
   that fall by about 3 % a window. Its geometric tail did not come within 1 % in the
   windows it ran, so the held bench printed no current and the model bench stopped, and
   a crash is no catch of the planted fault. A current under 1 nA now settles once each
   of its last two changes is within 2 pA, and the fault is caught at tt, its row's only
   corner, by the model's 0.0003 nA. At ss_cold and ff_hot some runs of the patched copy
   still do not settle within 40 windows. Shown by the model bench on the patched copy at
   every corner.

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
   tt 0 C and ff 0 C. The detector benches then held the storage node with 1 nF behind
   the 1 kOhm source, which only moved which runs stopped. The cause and the cure are in
   the stops at pg and ready edges below. Shown by the startup bench at those crossings.

Loop gain off by 1 dB
   The transient loop measurement read up to 1 dB wrong until the mean was removed
   before the sums and the step was limited to a fortieth of a period. Shown by the
   loop bench at tt against an ac run.

Comparator, switch and their benches
------------------------------------

Falling threshold below 1.02 V at ff_hot
   The falling threshold read 1.000 V at ff_hot (rising 1.144 V, hysteresis 144 mV). The
   divider by two doubled a diode Vgs that drifts by -1.1 mV/K, and the PTAT hysteresis
   is largest at the same corner. The tap is now two thirds of vstore with a PTAT term
   near 0.3 V, which leaves a spread of 82 mV. Shown by the threshold bench at ff_hot,
   now 1.033 V.

Divider drew microamps and lagged
   The divider of two hv diodes drew 20 nA at 1.2 V and microamps at 2.5 V at ff_hot,
   and lagged vstore by 60 mV on the function ramp. Its diodes are exponential, and the
   comparator input loaded the tap without compensation. Three lv diodes now form the
   divider, with MIMs sized from the node loads. Shown by the draw and tap benches.

Threshold run stopped under the hysteresis fault
   With the hysteresis fault applied, the threshold run stopped on a time step too small
   at 25.5 ms at ss_cold, and itl4 and maxord did not help. Without hysteresis pg
   oscillates on the falling ramp. The bench now stops at the first fall of pg after the
   top of the triangle. Shown by the threshold bench at ss_cold with the patch.

Mismatch sigma above 30 mV
   A comparator with a w=3u l=1.5u pair and w=2u l=2u loads gave a threshold sigma of
   30.8 mV at ss_cold, because the loads and the second stage refer one to one to the
   input. The pair is now four units a side and the loads w=4u l=4u. Shown by the
   threshold bench with 30 samples at ss_cold.

Hysteresis units off the pair
   Hysteresis units of w=3u l=1.5u against a w=6u l=3u pair gave 90 mV at ss_cold,
   because short hv devices carry less per W/L. The units are now built from the pair's
   own unit. Shown by the threshold bench at every corner.

Store too small for two benches
   A mismatch sample on a 10 nF store and the draw bench on 1 nF stopped with a time step
   too small, from a NaN on the store at fast edges. The threshold bench then held 100 nF
   and the draw bench 10 nF. The store was not the cause (see the stops at pg and ready
   edges below), and both benches now hold 1 nF, chosen by the ramp it shapes. Shown by
   those runs.

Time step too small in the threshold bench
   About 8 of 31 threshold runs stopped with a time step too small at fast ready and
   pg edges, where ngspice showed a NaN on vstore. A 10 nF store behind the 1 kOhm
   source and a 0.5 us largest step brought it to 0 of 31, where a 1 us step still
   failed 1 of 31. The bench now bounds its step at the edges alone (see the stops at pg
   and ready edges below) and takes 20 us between them. Shown by the threshold bench at
   ss_cold with 30 samples.

Delay inflated the measured hysteresis
   The first comparator kept its gain on one high-impedance node that had to swing
   0.45 to 0.63 V on nanoamps, and its delay added 20 to 30 mV to the measured
   hysteresis at 1 mV/us. The first stage now has diode loads and a mirror second
   stage, and the storage node moves at 0.03 mV/us through the 1.0 to 1.5 V window.
   Shown by the threshold bench at tt at the full and at half the slope.

Operating point lost at ss_cold
   Nodesets on vref and ready at their tt levels made the function bench's operating
   point fail at ss_cold, so ngspice fell back to a transient from zero. Only pbias and
   nbias get a nodeset now. Shown by the function bench at ss_cold.

Reference meter read zero at the initial point
   The unit mirror that reads the reference current gave 0 at the .ic point itself. It
   is read 20 ps later. Shown by the function bench at tt.

Missing closure voided the function run
   A closure measurement that found no crossing voided the whole run, so pg_start_v and
   iref_start_na were lost too. The measurement now runs only when the run stopped on
   closure, and the threshold bench has the same guard. Shown by the function bench at
   ss_cold.

pg and the switch moved two or three times at the rising threshold
   On the schematics pg rose through a quarter of vstore three times at tt and twice at
   ss_cold, and the switch closed twice at both, on a storage triangle at 0.05 V/ms. 28 of
   30 mismatch samples at ss_cold rose twice. The extracted blocks moved once at every
   corner. decide crosses the ready gate's trip point at nanoamps, so pgb and pg sat
   mid-rail in their linear region, and the output inverter's and the switch driver's
   Miller kicks rang pg before it reached the 0.9 V at which the hysteresis switch takes
   the tail current. The threshold bench reads only the first crossings, on the extracted
   blocks, and no bench counted edges. Wire loads to gnd equal to the drawn comparator's
   on each of its nets still rose twice at tt. A keeper nmos on pgb, gated by pg, did too,
   since it acts only once pg is high. A keeper pmos of w=0.5u l=4u moved pg once, but its gate couples
   pg to vstore, and pg on the 10 us start-up ramp at ss_cold rose from 0.120 to 0.242 V
   (0.185 V at w=0.3u l=2.4u). The keeper is now a small pmos on pg in series with a long
   one on gnd that sets its strength. pg and the switch move once at every corner and in
   every sample on both views, the thresholds move by under 0.5 mV, and that start-up
   figure reads 0.142 V (startup bench, extracted). Shown by the edges bench, schematic
   and extracted.

Whole IP benches
----------------

Net bench never settled from a ramp
   A net run that ramped the storage node from 0 V and then started the carrier read
   -34.5 nA at tt, still drifting by 4.9 nA in 1.5 us, because the multiplier chain
   starts from 0 V and pumps up for tens of microseconds. The bench now holds the
   storage node at its level from the start, with the chain near its ladder levels and
   the comparator at accumulate by .ic, and it reads 120.5 nA at tt.

Net bench at carrier steps too slow
   A carrier time step of a sixteenth of a period, forced by a pulse source, took 13
   minutes for 8 us of the whole IP and was coarser than the held bench allows. The net
   bench now uses the held bench's 2 ps step over 2000 cycles.

Planted hysteresis fault crashes at ss_cold
   With tests/faults/hysteresis_polarity.patch applied, the threshold bench reads 0.13 mV
   of hysteresis at tt and 0.08 mV at ff_hot, but at ss_cold it stops on a time step too
   small at vstore near 23 ms, where the comparator, now in negative feedback, sits at
   its trip point. signoff counts the crash as no catch. A 0.2 us step and an rshunt of
   1e12 still stopped. A 100 nF store let the run finish at 99.8 mV, only because the
   store's 100 us lag adds to the reading, so it was not taken. The fault stays listed as
   a miss. Shown by the fault check of signoff run and by hand runs at ss_cold.

Gear's phase error at the detuned corners
   At ss_cold and -20 dBm the held bench read 12.2 nA with gear at 10 ps, 71.8 nA at
   2 ps and 75.2 nA at 1 ps, while tt agreed within 0.3 %. Gear's numerical loss and phase
   error move the resonance, and the detuned corners sit on the steep side of it. The RF
   benches now integrate with the trapezoidal rule (75.2 nA at 2 ps, 76.0 nA at 1 ps).
   Shown by the held bench at ss_cold, schematic.

Function bench too slow at a 2 ps step
   With the trapezoidal rule at 2 ps the function run at tt had not closed after its 30
   minute allowance, against about 4 minutes at 10 ps. The carrier is now set to the
   frequency that the trapezoidal rule maps onto 2.45 GHz at the step in use, which lets
   the RF benches run at 10 ps (held at ss_cold and -20 dBm 76.5 nA at 10 ps and 76.4 nA
   at 5 ps, against 76.0 nA at 1 ps without the correction). Shown by the function bench at tt and the held
   bench at ss_cold.

Averaging window off the carrier's cycles
   With the carrier moved off 2.45 GHz, the held bench still averaged over 1000 periods
   of 2.45 GHz. At 5 ps that cut half a cycle of the diode current pulses and gave a drift
   of 3.1 nA between windows, so no figure was printed. The windows now count periods of
   the source. Shown by the held bench at ss_cold and -20 dBm.

Net bench lost its end point
   With the carrier period taken from the source, the stop time printed with six digits
   fell short of the last window's end, and the net bench's find at that time failed at
   every corner. The end level and overdrive are now read at the last time point. Shown by
   the net bench at every corner.

Function operating point lost with the new divider
   At ss_cold the function bench's operating point failed and ngspice fell back to a
   transient from zero, with the reference off. The divider's deep subthreshold diodes
   carry too little current for the solver to find their taps. The taps now start at
   their ratio by .ic. Shown by the function bench at ss_cold.

Detuned held current moved with the step
   At ss_cold and -20 dBm the held bench read 71.8 nA at a 2 ps cap with gear, 75.2 nA at
   1 ps and 76.0 nA at 0.5 ps, and at ff_hot and -25 dBm 28.4 and 27.6 nA at 2 and 1 ps.
   The detuned resonance is that sensitive to the integration error. The RF benches now
   use the corrected trapezoidal rule above. Shown by held runs by hand with the step as a
   parameter.

Sizing script high off resonance
   The sizing script agrees with the held bench within 2.2 % on resonance but reads 7 to
   46 % high detuned, and 20 % high at tt for narrow diodes with their wells on the gate
   (the fourth attempt). Its Ck does not follow the drive, and its width scaling does not
   hold. No fix, and the analysis record says so. Shown by the held bench at ss_cold and
   ff_hot.

Net bench blind at ff_hot
   At ff_hot the rising threshold (1.144 V) lies below the held 1.2 V, so a start in
   accumulate drifted toward spend for longer than the run, and the net current was not
   printed. A run that ends with vsense above vref and pg low is now repeated once from
   spend with alterparam. Shown by the net bench at ff_hot.

Model
-----

Model runs without the kit's models
   The model bench's own ngspice runs stopped with unknown model type psp103va. A
   .spiceinit written into the run folder replaced the start-up file that signoff points
   to with SPICE_USERINIT_DIR, and that file loads the kit's compiled models. The bench now
   copies signoff's start-up file, adds its own models, and points its runs at the copy.
   Shown by the model bench at tt.

Deck parameters appended after the deck's own
   A held run at 0.6 V gave the 1.2 V current, because a parameter written ahead of the
   deck's own definition lost to it. The bench now sets each parameter in place in the
   deck's .param line and fails when the deck has no such parameter. Shown by the model
   bench at tt.

Amplitude from a running mean square read low
   The rf form first took its amplitude from a first-order filter of 2 v^2 with a 10 ns
   time constant. With the trapezoidal rule at 10 ps the filter's mean sat 2.4 % below the
   mean of 2 v^2 measured on the same run, so the rf form gave 6 % less current than the
   envelope form. The cause was not traced. The amplitude is now read from the voltage and
   its quadrature, v^2 + (dv/dt / omega)^2, with no filter, and the forms agree within
   0.002 %. Shown by the model decks at tt.

Harmonics in the rectifier's conductance
   The rf loss read from the rf conductance grew with the current (0.40 uS at -26 dBm,
   1.0 uS at -24 dBm at tt) when the divider of (18) was taken as the square of the
   coupling ratio from the output fit. The divider is now fitted from the conductance at
   the two levels, which leaves a loss near zero. Shown by the model bench at tt.

Ck and loss fitted together slid off the corner
   Fitting Ck and the rf loss to the currents at -24 and -26 dBm moved Ck at ss_cold from
   39.68 fF to the 38.0 fF that the inductor resonates, with 7 uS of loss. The rectifier
   hardly loads rf at a detuned corner, so both pairs give the same two currents. Ck is
   now fitted alone, within 2 % of the fundamental's value, with the loss from the rf
   conductance. Shown by the model bench at ss_cold.

Model temperature
   The model decks first ran at ngspice's default 27 C, so the model's thermal voltage
   did not follow the corner and ss_cold read 7.1 nA against 5.3 nA on the transistors.
   The decks now include the corner's header. Shown by the model bench at ss_cold.

Fit of a multiplier that only leaks
   With a coupling capacitor on gnd the extracted multiplier gives only reverse current,
   and the output fit, then written in volts on the logarithm of the current, had no
   point to use, so the bench stopped and the planted fault would have been a crash.
   Equation (16) is now fitted to the currents relative to their size, which takes
   reverse currents too, and the match fit falls back to the fundamental's Ck when no rf
   level gives forward current. Shown by the model bench on the patched copy at tt.

Stalled charge as an ngspice error
   At ss_cold the storage node never reaches power-good, and a meas that finds no
   crossing is an ngspice error, which stopped the bench. The charge deck measures each
   crossing only when the run's peak passes it and prints the stall level otherwise.
   Shown by the model bench at ss_cold.

Drawn detector
--------------

Slow tap run stopped at the pg edge
   After the divider's 40 um diodes became stacks of four 10 um units, the tap bench's
   slow ramp stopped at tt with a time step too small on vstore at the pg edge, on its
   10 pF store. The slow row then ran with a 100 nF store. With the time-step guard (see
   the stops at pg and ready edges below) the failing case runs through, and both tap
   rows run on the deck's 10 pF. Shown by the tap bench at tt and ss_cold, schematic, and
   by make edge-robustness, extracted.

pg lifted by the storage ramp once the switch lost its wire loads
   With the switch drawn and its estimated loads gone, pg reached 0.278 V on the 10 us
   storage ramp at ss_cold (0.296 V on the schematic) against 0.3 V, where it had read
   0.202 V. Below about 0.6 V the comparator's output devices are off, pg floats, and the
   driver gates couple it up with vstore. The estimated loads on pg and on the switch's
   gate node had held it down. The switch now carries an 8 fF MIM from pg to gnd, and
   pg reads 0.108 V there. Shown by the startup bench at ss_cold, extracted switch.

Model that missed outside its fit
   Refitted over the whole range of use (0.2 to 1.4 V at -25 dBm and -30 to -20 dBm at
   1.2 V), the model read 8 % low at the judged point at tt, which failed
   model_held_current (143.1 nA), and 117 % high at ss_cold. The output equation with a
   fixed 82 fF stage capacitance could not follow both the storage and the input power
   dependence, and Ck matched to the rf currents alone left the envelope form's
   amplitude 30 mV high at ss_cold. The fit now takes the stage's transfer capacitance
   as a fourth constant (4.3 fF at tt) and fits Ck to the transistors' rf amplitude at
   every fit point. The judged point then reads 0.66, 12.5 and 3.6 % at tt, ss_cold and
   ff_hot. Shown by the model bench at every corner, extracted multiplier.

Slope at the pg edge not printed
   The function bench's slope at the pg edge came out empty, because the meas deriv
   form gave no value in the control block. The slope is now the storage level's rise
   over the 0.1 us before the edge. Shown by the function bench at every corner.

Dead-reference copy that ran no bench
   With the switch drawn, the dead-reference copy had no GDS of its own, so signoff
   stopped on the missing layout and the target's checks, which only looked for an
   absent figure, passed without a simulation. The target now builds the copy's layouts,
   checks LVS on the faulted reference, and requires the benches to print iref_na.
   Shown by make dead-reference.

Threshold bench eighteen times slower on the extracted divider
   The extracted threshold generator carries 131 resistor segments and about 1,900 fF of
   wiring in 1,175 capacitors, and one threshold run at ss_cold took 1,101 s against
   68 s on the schematic, which would have put the 30 mismatch samples far past CI's
   time. ngspice's default solver, Sparse 1.3, spent 48 s on the first 3 ms at tt where
   KLU spent 7.7 s with the same time points and iterations. Every configuration now
   names KLU in its options; no bench uses .noise, which KLU breaks. Shown by the
   threshold bench at every corner and a 3 ms run at tt with each solver, extracted.

Function run three times longer on the segmented resistors
   With the PTAT resistors drawn as 131 and 30 straight segments, each its own device with
   its own body node in the extraction, the function run at ss_cold passed 27 minutes
   against about 10 before, because every 10 ps step evaluated some 160 resistor
   devices. Both resistors are now a few identical bent units, ten in the threshold
   generator and six in the reference, with the same resistance within 0.01 %, and the
   threshold generator's extraction fell from 169 devices and 1,229 capacitors to 48 and
   176. The function run at ss_cold then took 596 s. Shown by the function bench in the
   work tree and in the clean-clone run, extracted.

Time step too small at pg edges on the extracted detector
   One ss_cold mismatch sample of the threshold bench stopped at the rising pg edge, and
   the model's detector deck at tt at a pg edge on its 1 nF store, each with a time step
   too small on vstore. The default absolute tolerances of 1 pA and 1 uV were taken for
   the cause, and every configuration set abstol 1e-14 and vntol 1e-7, which ran the
   failing sample through. They only moved which runs stopped (see the stops at pg and
   ready edges below). The tolerances stay, because the detector's start-up and leakage
   currents are picoamps, and they cost no time. The model's detector deck now has 1 nF
   and the time-step guard. Shown by the threshold bench at ss_cold, sample 12, and the
   model bench at tt, extracted.

Rising threshold spread over its limit once extracted
   pg_rise_sigma read 30.13 mV on the extracted blocks against 30 mV, where the same seed
   on the schematics read 20.2 mV. That was no contradiction: signoff renumbers devices,
   so one seed draws different samples for a schematic and for its extracted netlist, and
   a sigma from 30 samples has about 13 % standard error. Three more seeds put the
   extracted design at about 30.7 mV pooled over 120 samples, on the limit. Three attempts
   (doc/attempts) made the threshold generator's mirror units four times larger, which
   left the reference's units as they were, so the copied current moved by 12 % with the
   unit and both thresholds with it, or met the row while the draw bench stopped at a pg
   edge. The runs that keep one group's mismatch at a time (doc/mismatch.rst) showed the
   reference's PMOS diode as the largest share, because its offset reaches the copied
   current twice, and the reference's NMOS diode and pair next. The PMOS mirror in both
   blocks and the NMOS diode now use four stacks of four 1 by 5 um units, the same unit as
   before, and the pair has sixteen units against the diode with a third more PTAT
   resistor. Shown by make contributions on the schematics and make pooled-sigma,
   extracted, at ss_cold.

Held current lost under the no-fill markers
   With the kit's no-fill markers over the multiplier's capacitor rows and rf trunk, the
   extracted wiring fell from 53.6 to 32.3 fF (rf to the substrate from 7.7 to 4.2 fF),
   and the held current read -0.9 to -0.1 nA at every corner. Magic's technology file reads
   the markers as its block layers, and the extraction then leaves out the capacitance
   beneath them, which the metal still has. The signed-off GDS carries no markers, the
   chip's copies do (make nofill), and the item is listed as a 'tool:' row. Shown by the
   multiplier's configuration at every corner and signoff extract with and without the
   markers.

Comparator's threshold run stopped at ss_cold
   With one placement of the ready gate's PMOS the ss_cold threshold run stopped with a
   time step too small on vstore at the falling pg edge (vstore about 1.147 V). Moving
   the device by 5 nm either way let the run finish at 115.06 mV. The placement only
   moved which run stopped (see the stops at pg and ready edges below), so the device is
   centred again. The new extraction renumbers the comparator's devices, which redraws
   the mismatch samples. Shown by the threshold bench at ss_cold, extracted comparator,
   Sparse 1.3, and by make edge-robustness.

Stops at pg and ready edges
   Benches stopped with a time step too small at pg and ready edges, on vstore, whatever
   the store, solver, tolerances or device placement: the draw bench at tt with the third
   pg_rise_sigma attempt's mirror at 534.2 us as ready rose, and one ss_cold sample of
   seed 2 at its falling pg edge. The kit's compiled PSP103 has no voltage limiting. On a
   long step across a regenerative edge a Newton iterate runs away to hundreds of volts,
   the model returns NaN, and ngspice retries from the NaN until the step vanishes.
   Every detector bench now carries benches/edge_guard.va, which bounds the step to 1 us
   while a switching node (decide, pgb, pg, ready, starved, the switch's gate) lies
   between 5 and 95 % of vstore, and wherever a watched node moves, the bias nodes
   included, to the time in which it moves 20 mV. Away from the edges the benches take
   longer steps than before. Shown by make edge-robustness, extracted, at every corner.

Creep run stopped as the reference started
   With the first guard, which watched only the comparator's nodes and ready, the creep
   run at ss_cold stopped at 30.96 ms (vstore 0.851 V) as vref rose at 3 mV/us on steps
   of 5 to 7 us. The threshold generator's starved node and the reference's start-up
   nodes were not watched. The guard now also watches starved, the switch's gate, pbias,
   nbias, vref and the reference's gate and kick. With a 0.1 us step between the rails
   that run took 270 s, because decide and ready sit between their rails for 27 ms while
   the detector is dead below about 0.85 V, and with 1 us it took 27 s with the same
   figure (0.04557 V). The guard takes 1 us there. Shown by the creep bench at ss_cold,
   extracted.

pg peak under-resolved on the fast start-up ramp
   pg_low_below_0v9 on the 10 us ramp read 0.1117 V at ss_cold with the startup bench's
   0.1 us step, 0.1148 V at 50 ns and 0.1162 V at 20 ns. The peak is a short coupling
   glitch. The guard's slope bound now takes steps under 0.1 us while vstore ramps, and
   the bench reads 0.1162 V at ss_cold, 0.0941 V at tt and 0.0601 V at ff_hot, the same
   with the largest step at 0.1 or 0.05 us. Shown by the startup bench at ss_cold,
   extracted.

Crossings
---------

Quiescent bench through a pg edge
   At ff, 0 C the quiescent bench stopped with a time step too small on vstore at
   0.98 ms. Its ramp to 1.2 V passes that crossing's rising threshold of 1.162 V, and the
   fast pg edge on the bench's 1 nF store stopped ngspice. A run past the edge would have
   read the detector in spend. make crossings now also holds 1.1 V where the rising
   threshold lies below 1.2 V. With the time-step guard the 1.2 V run at ff_cold goes
   through the edge and reads 46.15 nA with pg high. Shown by the quiescent bench in
   review/crossings.toml at ff_cold, extracted.

Falling threshold cut off at the triangle's foot
   At ff, 70 C with slow passives the falling threshold was listed as below 0.98 V,
   because the threshold bench's triangle ended on its way down to 0.8 V and the store
   never got under about 0.98 V: the falling threshold there was never measured. The
   triangle's foot now holds 0.8 V for ten time constants of the store, and the falling
   threshold at that crossing reads 0.936 V on the circuits before the mirror change.
   Shown by the threshold bench in review/crossings.toml at ff_passives_slow, schematic.

Build
-----

Stress runs past their time-out on a slower machine
   On a machine that ran every bench 2.2 to 2.4 times longer, a stress run on the 1 ms
   ramp passed its 10 minute time-out, so lv_diode_stress had no value and CI failed. It
   took 303 s here, at 10 ns steps. With the time-step guard the stress bench takes
   0.1 us away from the edges and its longest run 26 s, and every bench's minutes is at
   least five times its longest run in make cputime. Shown by make cputime after a
   clean-clone run.

Python packages refused by the system's interpreter
   On a machine whose python3 is the system's externally managed interpreter, .ci/run
   stopped at its first pip install. The Python packages now live in build/venv, which
   make builds from requirements.txt, and its bin comes first on PATH for every step,
   so signoff's model bench runs in it too. .ci/run installs Debian's venv package
   where it is missing. Shown by .ci/run with /usr/bin first on PATH.

Detector benches slower on the larger mirrors
   With the mirrors and the NMOS diode at four stacks of four units, the extracted
   reference and threshold generator hold 156 devices and 452 wiring capacitors against
   86 and 264, and every detector bench ran about twice as long. The function run at
   ss_cold took 1,152 s against 721 s and the net run at ff_hot 557 s against 312 s, so
   their minutes of 75 and 40 no longer held five times the longest run. They are now
   120 and 60, and the model bench's 45, against at most 1,237, 600 and 432 s in two
   clean-clone runs. Shown by make cputime after make check and after each of those runs.

Two fault builds in one temporary file
   In one clean-clone run the build of the coupling fault's model entry stopped in the
   kit's PCell library with no file /tmp/via_stack_code_pre.py, while the build of its
   held entry ran beside it. The library writes its preprocessed PCell code under that
   fixed name in the temporary folder and removes it after loading, so two KLayout runs
   that start together can remove each other's file. The fault entries now build with
   make, and every KLayout run of the Makefile keeps its temporary folder in its own
   tree's build/tmp. Shown by .ci/run on a clean clone.
