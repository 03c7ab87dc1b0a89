held_current at the detuned corners, analysis
==============================================

The held_current row asks for at least 150 nA into the storage node held at 1.2 V from
-25 dBm available from 50 ohm at 2.45 GHz, at every corner. The built multiplier meets
it at tt and misses it far at ss_cold and ff_hot. This record gives the bound that a
fixed inductor sets, the sizing script's sweep of the multiplier with one inductor and
with the inductor retuned at each corner, the held bench points that check the script,
and the conclusion. ``make held-ceiling`` prints every script figure below.

Bound with one inductor
-----------------------

The inductor is off-chip and has one value for every corner. The built one is 112.7 nH
with Q 40, which resonates the tt Ck of 37.44 fF. The kit's capacitor corners move MIM
and cparasitic by 10 %, so Ck is 40.30 fF at ss_cold and 34.56 fF at ff_hot in the
script (40.27 and 34.41 fF from the held bench's rf current). Even an unloaded
multiplier then sees at most Va X_C / abs(Ra + X_L/40 + j(X_L - X_C)) at rf, with Va
35.6 mV and X_L 1735 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - X_C
     - Largest Vin, unloaded
     - Vin for 150 nA at 1.2 V (script)
   * - tt
     - 1735 ohm
     - 0.661 V
     - 0.560 V
   * - ss_cold
     - 1612 ohm
     - 0.371 V
     - 0.652 V
   * - ff_hot
     - 1879 ohm
     - 0.388 V
     - 0.452 V

Neither detuned corner can reach the amplitude that its diodes need, whatever the
multiplier behind the match. The sweep asks how far the sizing and the inductor value
can move this.

Sweep
-----

``python3 -m analysis.rectenna --ceiling`` evaluates every design of a fixed grid with
the script's held-current model, the same equations that size the built multiplier.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Grid
   * - stage count N
     - 4 to 16 in steps of 2 (7 values)
   * - coupling and hold capacitance Cc
     - 20 to 300 fF in steps of 20 fF, drawn as square MIM (15 values)
   * - diode width W
     - 0.3, 0.5, 1, 2 and 4 um at l 0.13 um
   * - n-well of the diode into each coupled node
     - on its source (a hold node, as built) or on its gate (the coupled node)
   * - shunt Cm
     - the smallest MIM, 2.1 fF, as built
   * - inductance
     - 0.88 to 1.12 times the tt resonance in 1 % steps, then 0.1 % steps over plus
       or minus 1 % about the best coarse step
   * - available power for 150 nA
     - bisection to 0.01 dB between -60 and 0 dBm

That is 1050 designs, each tuned three ways. With one inductor for all corners, the
inductance is chosen for the largest held current at the worst corner. Among inductances
that keep tt at 150 nA or more, it is chosen instead for the least power that the
weakest corner needs for 150 nA, because the worst held currents left there are a few
hundred picoamps, too few to rank designs on. With the inductor retuned, each corner
gets the inductance that gives it the most current, which is the ceiling of the
technique and which no product with one off-chip inductor can have. The power that a
corner needs for 150 nA is taken at the case's inductance, and for the ceiling at the
best of 21 inductances within plus or minus 2 % of the one tuned at -25 dBm. The run
takes 4 to 7 minutes on one core.

The diode width enters through two assumptions. The diodes run in weak inversion, so at
a given current a wider diode drops n phiT ln(W / 1 um) less, with the excess drop per
diode (12.1 mV, fitted at tt) held at its 1 um value. The diodes' junction, overlap and
gate capacitance on a coupled node (1.86 fF at 1 um) grows in proportion to W. The diode
into a hold node keeps its n-well on its gate, which gives the lower drop at no cost.
The diode into a coupled node has its n-well either on its source, as built, or on its
gate, where it lowers that diode's drop by 53 mV at tt but puts the n-well's 2.9 fF (at
1 um, also scaled with W) on the coupled node. The first stage's n-well would then swing
below ground and forward-bias its junction to the substrate on every negative peak,
which the script does not model.

Results at -25 dBm
------------------

Apart from the built design, each case is the best design of the grid by its worst
corner, in held current or, with tt met, in power.

.. list-table::
   :header-rows: 1

   * - Case
     - Tuning
     - Design
   * - built
     - the built multiplier and its 112.7 nH inductor
     - N 10, Cc 80 fF, W 1 um, well on source
   * - one inductor
     - one inductor for every corner, best worst corner
     - N 10, Cc 80 fF, W 2 um, well on source
   * - tt met
     - one inductor for every corner, least power at the weakest corner with tt at 150 nA
       or more
     - N 8, Cc 80 fF, W 0.5 um, well on gate
   * - retuned
     - the inductor retuned at each corner, best worst corner (the ceiling)
     - N 8, Cc 60 fF, W 0.3 um, well on gate

Held currents are at -25 dBm and 1.2 V, and the power column is the available power that
the corner needs for 150 nA.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - L
     - Held current
     - Power for 150 nA
   * - built
     - tt
     - 112.7 nH
     - 164.2 nA
     - -25.2 dBm
   * - built
     - ss_cold
     - 112.7 nH
     - 0.052 nA
     - -19.7 dBm
   * - built
     - ff_hot
     - 112.7 nH
     - 34.7 nA
     - -23.1 dBm
   * - one inductor
     - tt
     - 88.0 nH
     - 27.0 nA
     - -23.3 dBm
   * - one inductor
     - ss_cold
     - 88.0 nH
     - 10.4 nA
     - -23.0 dBm
   * - one inductor
     - ff_hot
     - 88.0 nH
     - 10.5 nA
     - -21.5 dBm
   * - tt met
     - tt
     - 119.7 nH
     - 151.1 nA
     - -25.0 dBm
   * - tt met
     - ss_cold
     - 119.7 nH
     - 0.170 nA
     - -21.0 dBm
   * - tt met
     - ff_hot
     - 119.7 nH
     - 6.2 nA
     - -21.7 dBm
   * - retuned
     - tt
     - 139.6 nH
     - 187.0 nA
     - -25.4 dBm
   * - retuned
     - ss_cold
     - 129.1 nH
     - 75.1 nA
     - -24.2 dBm
   * - retuned
     - ff_hot
     - 152.1 nH
     - 305.0 nA
     - -26.8 dBm

The best worst corner for each well tie and width shows where the figures come from.

.. list-table::
   :header-rows: 1

   * - Well of the coupled-node diode
     - W
     - Worst corner, one inductor
     - Worst corner, retuned
   * - source
     - 0.3 um
     - 2.27 nA
     - 74.0 nA
   * - source
     - 0.5 um
     - 4.26 nA
     - 74.2 nA
   * - source
     - 1 um
     - 8.97 nA
     - 61.0 nA
   * - source
     - 2 um
     - 10.4 nA
     - 29.5 nA
   * - source
     - 4 um
     - 3.93 nA
     - 4.30 nA
   * - gate
     - 0.3 um
     - 4.74 nA
     - 75.1 nA
   * - gate
     - 0.5 um
     - 7.23 nA
     - 56.7 nA
   * - gate
     - 1 um
     - 6.95 nA
     - 17.9 nA
   * - gate
     - 2 um
     - 1.35 nA
     - 1.35 nA
   * - gate
     - 4 um
     - 0.05 nA
     - 0.05 nA

With one inductor the best worst corner is about 10 nA, set where the falling ss_cold
response meets the rising ff_hot one, and tt falls to 27 nA there. With the inductor
retuned the worst corner is always ss_cold and levels off near 75 nA as the diodes
narrow, because the lv diode drop is about 90 mV higher there than at tt. ss_cold then
needs -24.2 dBm for 150 nA, 0.8 dB more than the row gives. The gate tie gains only at
the narrowest diodes, where its n-well is smallest, and wide diodes lose more to
capacitance than they gain in drop.

With tt kept at 150 nA, the inductor can move only until tt reaches the limit, and the
best design gains, in the script, 1.3 dB at its weakest corner over the built one, still
4 dB short. It is the fourth attempt (held_current, attempt 4), run on the held bench at
every corner, where it missed tt. Ranked by the worst held current instead, the same
case is 10 stages of 60 fF at 115.2 nH (151.6, 0.215 and 15.5 nA in the script), which
the held bench, run by hand as below, read as 150.4, 0.189 and 10.3 nA at tt, ss_cold
and ff_hot.

Held bench checks
-----------------

The held bench (schematic, gear, 2 ps step cap, 3000 cycles with the last 1000 averaged)
was run on the built multiplier at each point below. The rows at the built inductor are
``signoff sim -j 1 signoff/lesrec.toml held --corner CORNER --at prf_dbm=LEVEL``. The
rows with another inductor are the deck that signoff wrote for the -25 dBm run at that
corner, with only the inductor's L and R (omega L / 40) changed and run by hand with
ngspice on one thread. Vin is the peak at rf from the bench's mean square, and the
script figures are from ``make held-ceiling``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level
     - L
     - Bench
     - Script
     - Script against bench
     - Vin bench, script
   * - tt
     - -25 dBm
     - 112.7 nH
     - 164.3 nA
     - 164.2 nA
     - -0.1 %
     - 0.563, 0.563 V
   * - ss_cold
     - -25 dBm
     - 112.7 nH
     - 0.0488 nA
     - 0.052 nA
     - +7 %
     - 0.373, 0.371 V
   * - ss_cold
     - -20 dBm
     - 112.7 nH
     - 71.8 nA (75.2 nA at 1 ps)
     - 104.8 nA
     - +46 % (+39 % against 1 ps)
     - 0.623, 0.639 V
   * - ss_cold
     - -25 dBm
     - 104.6 nH
     - 46.9 nA
     - 46.1 nA
     - -1.8 %
     - 0.607, 0.611 V
   * - ff_hot
     - -25 dBm
     - 112.7 nH
     - 28.4 nA
     - 34.7 nA
     - +22 %
     - 0.370, 0.381 V
   * - ff_hot
     - -20 dBm
     - 112.7 nH
     - 662.9 nA
     - 679.2 nA
     - +2.5 %
     - 0.541, 0.525 V
   * - ff_hot
     - -25 dBm
     - 121.8 nH
     - 298.2 nA
     - 304.8 nA
     - +2.2 %
     - 0.489, 0.486 V

On resonance, at tt and with the inductor retuned at ss_cold and ff_hot, the script
agrees with the bench within 2.2 %, which is the regime of the ceiling. Detuned, it
reads high by up to 46 %, because the held current there moves by tens of percent for
10 mV of Vin, and the bench's Ck grows with drive (40.27 fF at -25 dBm and 40.43 fF at
-20 dBm at ss_cold) while the script holds it fixed. The one-inductor figures are
therefore likely to read high on the bench, as the recorded attempts also show. Attempt
3 (12 stages, 60 fF, 104.1 nH) gives 144.9, 0.084 and 46.2 nA in the script against
144.0, 0.088 and 32.6 nA on the bench, and attempt 1 gives 182.2, 0.027 and 17.5 nA
against 181.5, 0.030 and 12.9 nA.

Time step
---------

Two points were repeated at smaller step caps, through a copy of the signoff deck whose
tran line takes its step from a parameter, run by hand with ngspice on one thread.

.. list-table::
   :header-rows: 1

   * - Point
     - 2 ps
     - 1 ps
     - 0.5 ps
   * - ss_cold, -20 dBm, 112.7 nH
     - 71.84 nA, Ck 40.43 fF
     - 75.19 nA, Ck 40.42 fF
     - 76.04 nA, Ck 40.42 fF
   * - ff_hot, -25 dBm, 112.7 nH
     - 28.36 nA, Ck 34.41 fF
     - 27.55 nA, Ck 34.40 fF
     - not run

Halving the step from 2 to 1 ps moves the held current by +4.7 % at ss_cold and -2.8 %
at ff_hot, more than the 2 % that a figure must hold still by, while 1 to 0.5 ps moves
the ss_cold point by +1.1 %. The 2 ps figures at the detuned corners are therefore good
to about 5 %, and at ss_cold 1 ps holds still within 2 %. This changes no conclusion
here, because the gaps to 150 nA are factors of 2 to 3000. Against the 1 ps figures the
script reads +39 % at ss_cold, -20 dBm and +26 % at ff_hot, -25 dBm.

Conclusion
----------

held_current at ss_cold and ff_hot is out of reach with one off-chip inductor in this
technique. With one inductor the best worst corner over the whole grid is 10.4 nA at
-25 dBm in the script, which reads high off resonance, and tt falls to 27 nA there. With
the inductor retuned at each corner, which no product can have, ss_cold reaches 75 nA in
the script and needs -24.2 dBm for 150 nA, 0.8 dB more than the row gives. The built
design retuned at ss_cold read 46.9 nA on the bench against 46.1 nA in the script.

The width and well-tie assumptions did not hold on the one design that rests on them.
Attempt 4 (8 stages, 0.5 um diodes with every n-well on the gate) read 126.4, 0.021 and
1.10 nA at tt, ss_cold and ff_hot against 151.1, 0.170 and 6.2 nA in the script, and
retuned to 113.1 nH at ss_cold it read 39.3 nA against 53.3 nA, with the bench's Ck at
37.65 fF against the script's 37.27 fF. The ceiling's figures near 75 nA for narrow
diodes are therefore an upper estimate. On the assumptions that the bench confirms (1 um
diodes, n-well on the source) the ceiling is 61 nA at ss_cold.

The built design keeps its sizes. Attempt 4 misses tt. The design ranked by
worst held current (10 stages of 60 fF at 115.2 nH) keeps tt by 0.3 %, no more than
halving the step moves it, and raises ss_cold from 0.049 to 0.189 nA at the cost of
ff_hot, which falls from 28.4 to 10.3 nA. Neither moves the row within three orders of
magnitude of 150 nA at ss_cold.

Drawn multiplier
----------------

Everything above is for the schematic with its estimated loads and 112.7 nH. Once the
multiplier was drawn, the inductor was re-derived once from the extracted multiplier's
Ck at tt (38.12 fF on the held bench at 5 ps), which gives 110.7 nH, and the held bench
on the extracted multiplier (trapezoidal at 10 ps on a pre-warped carrier) read 155.6,
5.3 and 190.2 nA at tt, ss_cold and ff_hot. The extracted wire capacitors do not follow
the capacitor corner, so Ck moves less than in the schematic between corners and the
detuned figures read high. With the wire capacitors scaled by 1.1 and 0.9 (``make
scaled-wires``) the same bench read 0.165 nA at ss_cold and 16.1 nA at ff_hot, in line
with the bound above. The conclusion stands for the drawn multiplier.
