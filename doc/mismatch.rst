Mismatch of the rising threshold
================================

The rising threshold is one and a half times vref, the threshold generator's diode plus
the mirrored reference current through its PTAT resistor. Any offset that moves the
copied current moves the PTAT term, about 0.45 V at the store, in proportion. The
current is the reference's delta-Vgs over its PTAT resistor, so three kinds of offset
reach it.

- The threshold generator's mirror against the reference's PMOS diode moves the copy
  directly.
- The reference's PMOS output against its diode moves the NMOS diode's current against
  the pair's, and so delta-Vgs by a fraction of it.
- The NMOS diode against the pair moves delta-Vgs by the offset itself.

The reference's PMOS diode sits in the first two at once: its offset moves both copies
the same way, so its share is the sum of the other two PMOS shares. The comparator's
pair reaches the store through the divider's three halves, and the divider and the
threshold generator's diode directly.

Shares of the spread
--------------------

``make contributions`` runs the threshold bench at ss_cold on the schematics with 30
samples on each of seeds 1 and 2, once with every device's mismatch and once for each
group with every other device's mismatch turned off (mm_ok=0 on the kit's devices). The
kit column gives each group's threshold offset by the kit's figures, 4.5 mV um for hv
PMOS, 7 mV um for hv NMOS and 2.2 mV um for lv PMOS over the root of the gate area,
averaged over the group's units. Where a group holds two sides, it gives one side.

The design before the change had two stacks of two 1 by 5 um units in each PMOS mirror
side and in the NMOS diode, eight single units in the pair and six PTAT resistor units
in the reference.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Kit offset (mV)
     - Sigma at the store (mV)
     - Share of the variance
   * - every device
     -
     -
     - 24.18
     - 100 %
   * - reference PMOS diode
     - 4
     - 1.01
     - 16.63
     - 47.3 %
   * - reference PMOS output
     - 4
     - 1.01
     - 5.84
     - 5.8 %
   * - reference NMOS diode
     - 4
     - 1.57
     - 10.70
     - 19.6 %
   * - reference NMOS pair
     - 8
     - 1.11
     - 7.69
     - 10.1 %
   * - reference PTAT resistor
     - 6
     -
     - 0.77
     - 0.1 %
   * - reference start-up
     - 7
     -
     - 0.00
     - 0 %
   * - threshold generator's mirror
     - 4
     - 1.01
     - 10.76
     - 19.8 %
   * - threshold generator's PTAT resistor
     - 10
     -
     - 0.27
     - 0 %
   * - threshold generator's diode
     - 2
     - 0.78
     - 1.05
     - 0.2 %
   * - divider and its capacitors
     - 12
     - 0.90 a diode
     - 1.73
     - 0.5 %
   * - ready detector
     - 8
     -
     - 0.00
     - 0 %
   * - comparator pair
     - 8
     - 1.65 a side
     - 3.90
     - 2.6 %
   * - comparator loads and second stage
     - 11
     -
     - 4.24
     - 3.1 %
   * - switch
     - 3
     -
     - 0.00
     - 0 %

The groups add in quadrature to 25.3 mV against 24.2 mV with every device, within the
9 % standard error of a sigma from 60 samples. The ratios of the measured sigma to the
kit's offset agree with the circuit: the PMOS diode's 16.5 mV per mV is the sum of the
mirror's 10.7 and the output's 5.8, the NMOS diode and the pair both read 6.9, and the
comparator's pair 1.7 against the divider's 1.5. The resistors, the start-up, the ready
detector and the switch carry nothing that matters. Three quarters of the variance came
from the reference's PMOS diode and NMOS devices, which the earlier attempts left as they
were.

The change
----------

Every device that sets the copied current got four times its area in the same unit.

.. list-table::
   :header-rows: 1

   * - Group
     - Before
     - Now
     - Reason
   * - reference PMOS diode and output, threshold generator's mirror
     - two stacks of two
     - four stacks of four
     - one arrangement of one unit in both blocks, so the copy holds by construction and
       the current density stays
   * - reference NMOS diode
     - two stacks of two
     - four stacks of four
     - the same W/L at four times the area
   * - reference NMOS pair
     - eight units
     - sixteen units
     - twice the area, and a ratio of sixteen makes delta-Vgs a third larger, so each
       offset is a smaller share of it
   * - reference PTAT resistor
     - six units, 8.15 MOhm
     - eight units, 10.87 MOhm
     - a third more resistance for the third more delta-Vgs, which keeps the current
   * - threshold generator's PTAT units
     - l=100.81u
     - l=103.3u
     - restores the thresholds, which the larger ratio had moved down by 5 to 13 mV

The comparator and the divider keep their sizes: at 5.8 and 1.7 mV they are under a
third of the new spread's variance.

The mirror puts 54 units of gate on pbias, about 1.35 pF at the 25 fF of one 1 by 5 um hv
unit, against 18 units and about 0.45 pF before. The plan's budget of about 1 pF on pbias
stood for the start-up time, so the start-up run now sets it. On the 10 us ramp, where the
store is up before the bias moves, ready rises 40, 88 and 20 us after the store reaches
1.0 V at tt, ss_cold and ff_hot, against 110, 170 and 62 us before the change, inside the
plan's 200 us (startup bench, extracted, in make check after the change and in the
clean-clone run before it). On the 1 ms ramp ready rises 246 us after 1.0 V
at ss_cold, against 283 us before, while the store is still climbing. The larger gate load
costs no start-up time, and why the start-up got faster was not traced further.

After the change
----------------

The same run on the changed circuits, repeated after the comparator got its pgb keeper,
which renumbers the devices and adds two to its loads and second stage. The start-up and
the switch read 0.00 mV again and are left out. In that run the ready detector's 60 samples
came out identical, which signoff leaves unmeasured, so its group has no figure and the
target ends in an error. Before the keeper it read 0.00 mV.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Kit offset (mV)
     - Sigma at the store (mV)
     - Before (mV)
     - Share of the variance
   * - every device
     -
     -
     - 13.19
     - 24.18
     - 100 %
   * - reference PMOS diode
     - 16
     - 0.50
     - 8.17
     - 16.63
     - 38.4 %
   * - reference PMOS output
     - 16
     - 0.50
     - 2.36
     - 5.84
     - 3.2 %
   * - reference NMOS diode
     - 16
     - 0.78
     - 4.34
     - 10.70
     - 10.8 %
   * - reference NMOS pair
     - 16
     - 0.78
     - 4.42
     - 7.69
     - 11.2 %
   * - reference PTAT resistor
     - 8
     -
     - 0.68
     - 0.77
     - 0.3 %
   * - threshold generator's mirror
     - 16
     - 0.50
     - 5.80
     - 10.76
     - 19.3 %
   * - threshold generator's PTAT resistor
     - 10
     -
     - 0.27
     - 0.27
     - 0 %
   * - threshold generator's diode
     - 2
     - 0.78
     - 1.05
     - 1.05
     - 0.6 %
   * - divider and its capacitors
     - 12
     - 0.90 a diode
     - 1.72
     - 1.73
     - 1.7 %
   * - comparator pair
     - 8
     - 1.65 a side
     - 3.88
     - 3.90
     - 8.7 %
   * - comparator loads and second stage
     - 13
     -
     - 4.22
     - 4.24
     - 10.2 %

The groups add in quadrature to 13.48 mV against 13.19 mV with every device. The PMOS
groups' sigmas fell by half, as four times the area gives. The NMOS diode's fell to 0.41 and
the pair's to 0.58 of before, by their fourfold and twofold areas and the third larger
delta-Vgs. The groups that kept their sizes read the same, because they drew the same
samples. The comparator now carries a
fifth of the variance.

The figure that the row is judged on is extracted: ``make pooled-sigma`` reads 12.08 mV on
the fixed seed and 14.43 mV pooled over 120 samples (doc/pooled_sigma.rst).

Schematic and extracted draws
-----------------------------

signoff renumbers devices, so one seed draws different samples for a schematic and for its
extracted netlist. The design before the change read 20.2 mV on the schematics and 30.13
mV extracted on the fixed seed, and over four seeds 24.1 mV pooled on the schematics
(signoff sim of the threshold bench at ss_cold, the fixed seed and seeds 2 to 4) against
about 30.7 mV extracted (the design review's four seeds). The extracted netlists, copied
into a scratch tree as its schematics, read 28.5 mV pooled over seeds 1 to 4. The gap between 24.1 and 28.5 mV is about two standard errors
and was not traced further. After the change the extracted figure, 14.43 mV pooled over
four seeds, lies close to the schematics' 13.19 mV over seeds 1 and 2.
