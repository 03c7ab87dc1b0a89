Shunt capacitor sweep
=====================

The shunt MIM Cm (XCM in circuits/multiplier.spice) is drawn 1.14 by 1.15 um, which is
2.150 fF at tt in the kit's model. It sits at rf beside the coupling capacitors, so it adds
to the Ck that the inductor resonates. ``make cm-sweep`` runs the held bench at tt on the
extracted multiplier with Cm at its drawn size and 10 % either side, and records how far the
held current moves. The held bench holds the storage node at 1.2 V at -25 dBm and
integrates with the trapezoidal rule at 10 ps, as in sign-off.

A MIM cannot be drawn 10 % smaller than Cm, because its 1.14 um width is the MIM.a minimum
and its 1.311 um2 are barely over the 1.30 um2 of MIM.f, so -10 % is the drawn multiplier
with a bench capacitor of -0.215 fF at rf, a bench device that is no part of the product,
and the same capacitor at +0.215 fF stands beside the drawn +10 % plate to show that the two
ways agree.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Cm at tt
     - How it is built
   * - nominal
     - 2.150 fF
     - the drawn multiplier
   * - +10 %, drawn
     - 2.365 fF
     - a copy of the tree patched by review/shunt_longer_plate.patch, which draws Cm
       1.14 by 1.27 um in the layout and the schematic alike
   * - +10 %, bench
     - 2.150 fF and 0.215 fF
     - the drawn multiplier and a bench capacitor of 0.215 fF from rf to gnd, added to the
       held bench by review/shunt_bench_capacitor.patch on a copy of the tree
   * - -10 %, bench
     - 2.150 fF and -0.215 fF
     - the same copy with the bench capacitor at -0.215 fF

Every case is extracted from its own GDS by signoff sim with review/cm_sweep.toml, which
includes signoff/multiplier.limits.toml. The longer plate passes the kit's DRC
(``signoff run signoff/multiplier.toml --only drc`` in its copy, which the target runs) and
matches its patched schematic in LVS.

Results
-------

All figures are from one ``make cm-sweep``, held bench, extracted multiplier, tt, step
10 ps. The held bench's drift between its two windows was -0.14 to -0.15 nA in every case,
inside its tolerance.

.. list-table::
   :header-rows: 1

   * - Case
     - held_current (iout_na)
     - ck_ff
     - Change in held current
   * - nominal
     - 155.56
     - 38.289
     - reference
   * - +10 %, drawn
     - 150.48
     - 38.509
     - -3.3 %
   * - +10 %, bench
     - 150.67
     - 38.504
     - -3.1 %
   * - -10 %, bench
     - 154.51
     - 38.072
     - -0.7 %

The drawn plate raises Ck by 0.220 fF, of which 0.005 fF is extracted wiring on rf, and the
bench capacitor by 0.215 fF. The two +10 % cases agree within 0.2 nA, which supports the
bench capacitor as the stand-in for the smaller Cm.

The held current falls on both sides, because the 110.7 nH inductor was chosen for the
best held current on the extracted multiplier at tt. The fall is steeper for a larger Cm, so
the best Ck lies a little under the nominal 38.29 fF. A Cm 10 % larger leaves the held
current 0.5 to 0.7 nA above the 150 nA of the held_current row at tt. Only tt was run, and
the whole target took 2.2 CPU minutes.
