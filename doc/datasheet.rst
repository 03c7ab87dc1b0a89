Lesrec datasheet
================

Lesrec is a 2.45 GHz RF energy-harvesting front end for a battery-free sensor tag on IHP
SG13G2. An off-core series inductor and the core's input capacitance form an L-type match
that boosts the antenna voltage about sixteen times at resonance. A ten-stage Dickson
multiplier of diode-connected sg13_lv_pmos devices, running in weak inversion, rectifies the
boosted carrier into an external storage capacitor. A nanopower detector on sg13_hv devices
runs from the storage node alone: a beta-multiplier reference, a threshold generator that
compares two thirds of the storage voltage with a reference level, a two-stage hysteretic
comparator that raises power-good, and a PMOS load switch that hands the storage node to the
tag while power-good is high.

The IP needs no supply, bias or clock of its own. It holds 150 nA into a storage node held at
1.2 V from -25 dBm of available power at the typical corner, and charges 10 uF from 0 V to
power-good in about a minute there (model, 60.4 s).

Design
------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Design
   * - multiplier
     - sg13_lv_pmos w 1 um l 0.13 um, cap_cmim, sg13_hv_pmos clamps
     - Ten diodes, N = 10 in equation (16). Five coupling capacitors of 80 fF (7.25 by 7.25 um)
       face the rf trunk with their bottom plates, and five hold capacitors of the same cell
       go to ground. The diode into each hold node has its n-well on its gate, which lowers
       its drop by about 55 mV. An hv PMOS clamp across each pair of stages keeps every lv
       diode below its rating while the storage node is pulled up from outside. The shunt
       capacitor Cm is the smallest MIM, 2.1 fF.
   * - reference
     - sg13_hv, rhigh
     - Self-biased subthreshold beta multiplier with a start-up branch, about 7 nA at tt.
       Its PMOS mirror and NMOS diode are four stacks of four 1 by 5 um units against a
       pair of sixteen units, and the threshold generator's mirror is the same arrangement
       of the same unit, so the copied current holds by construction
       (doc/mismatch.rst).
   * - threshold
     - sg13_hv, three sg13_lv_pmos diodes, rhigh, cap_cmim
     - Drives the mirrored reference current into one diode and a PTAT rhigh term (vref),
       divides the storage node by three lv diodes to two thirds (vsense) with compensating
       MIMs, and raises ready once the drop across its PTAT section shows that the reference
       runs.
   * - comparator
     - sg13_hv
     - Two stages. While pg is high ten more input units join one side of the input pair,
       which sets the hysteresis. An always-on pull-down holds pg low until ready. A weak
       keeper holds pgb high until the ready gate pulls it past, so pg moves once at each
       threshold.
   * - switch
     - sg13_hv
     - PMOS pass device with an hv inverter driver, gate held at vstore unless pg is high.

Every block is drawn, each by a short klayout.db script in layout/ that places the kit's
PCells and draws the wires between them, and every bench runs on the five blocks extracted
from their layouts. The top level is not drawn, so circuits/lesrec.spice carries estimated
loads of the wires between the blocks. Areas and wiring capacitance are from signoff's
extraction of each block.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring
     - Layout
   * - multiplier
     - 1840.6 um2
     - 53.6 fF, 7.7 fF of it from rf to the substrate
     - five stages in a row, coupling capacitors on the rf trunk above, hold capacitors below
   * - reference
     - 6524.7 um2
     - 597.6 fF, most of it on the resistor bodies
     - the PMOS mirror in two rows of sixteen units, the diode's and the output's stacks
       in mirror-symmetric order, the NMOS diode's stacks among the pair's units in two
       symmetric rows, dummies at every row end, the PTAT resistor as eight identical bent
       units
   * - threshold
     - 11312.0 um2
     - 1007.9 fF, most of it on the resistor bodies
     - the three divider diodes side by side with a dummy at each end, each in its own
       n-well, their MIMs beside them, the mirror as four rows of one four-unit stack
       each with dummies at the row ends, both PTAT sections as ten identical bent units,
       six above the sense tap and four below
   * - comparator
     - 619.2 um2
     - 57.2 fF
     - input pair ABBA in one diffusion with dummies, the ten hysteresis units in a row below,
       the pgb keeper above the ready gate
   * - switch
     - 184.1 um2
     - 9.3 fF
     - the pass device as four fingers in one n-well with its tie around it, the 8 fF pg hold
       capacitor beside the driver

The detector is 18640 um2, about half of it the threshold generator's PTAT resistor. Each
block's MIMs and the multiplier's rf trunk carry the kit's no-fill markers in the copies
that go to the chip (``make nofill``). signoff's extraction cannot take those markers, so
the signed-off GDS has none. The extraction has no n-well junction capacitance. Every well
sits on vstore or gnd except the threshold divider's middle and bottom wells, on vsense and
on the divider's lower node, about 12.5 and 13.9 fF each by the kit's well diode, which the
extracted figures lack. With them the fast tap error at tt moves from 9.3 mV to -7.8 mV,
inside its 30 mV either way, and no other row moves.

.. image:: multiplier_layout.png
   :width: 640

.. image:: threshold_layout.png
   :width: 480

.. image:: reference_layout.png
   :width: 480

.. image:: comparator_layout.png
   :width: 320

.. image:: switch_layout.png
   :width: 320

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf
     - input
     - RF input after the off-core inductor. Cm and the multiplier's input capacitance are
       inside the core.
   * - vstore
     - inout
     - Storage node, 0 to 2.5 V, to the external storage capacitor. It is the IP's only supply.
   * - vload
     - output
     - Switched storage node for the tag, live while pg is high.
   * - pg
     - output
     - Power-good, at the vstore level when asserted.
   * - gnd
     - ground
     - Ground and substrate.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - pg
     - Load switch
   * - cold start
     - ready low: the reference is not yet running, read from the drop across the threshold
       generator's PTAT section
     - held low by the always-on pull-down
     - open
   * - accumulate
     - ready, and vstore below the rising threshold, or below the falling threshold after spend
     - low
     - open
   * - spend
     - ready, and vstore above the rising threshold until it falls below the falling threshold
     - high
     - closed

A storage node that rises from 0 V passes through cold start and accumulate to spend. The
tag then discharges it through the switch until pg falls, and the multiplier charges it
again.

The thresholds in the specification table are those of a slow storage ramp, as in the
application, where a 10 uF store rises in seconds. On a fast ramp pg rises after the
comparator's decision delay, so the storage level at the pg edge lies above the rising
threshold by about the slope times that delay. In the function run, -20 dBm into 2 pF from
1.0 V, the store rises at 0.244, 0.133 and 0.247 V/us from 1.05 V to the pg edge and pg rises at
1.511, 1.486 and 1.425 V (tt, ss_cold, ff_hot, extracted), against rising thresholds of
1.219, 1.267 and 1.181 V on the slow ramp. The row pg_edge_level holds that level at or above 1.05 V at every corner, so pg
never rises below the threshold window.

Application circuit
-------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - antenna
     - 50 ohm at 2.45 GHz
     - The available power Pa sets the antenna voltage, sqrt(8 Ra Pa), 35.6 mV at -25 dBm.
   * - matching inductor
     - 110.7 nH within 0.7 %, Q 40 (42.6 ohm series loss at 2.45 GHz)
     - In series from the antenna to rf, off the core. It resonates the extracted input
       capacitance of 38.1 fF at tt with the rf pad. The typical held figure of 150 nA
       holds from about 109.8 to 111.5 nH. At 1 % either side the held current is 147.1 and
       145.4 nA, at 2 % 120.9 and 119.6 nA, and it falls by half for about 3 % (held current
       against inductor value, below, extracted multiplier at tt). An inductor of looser
       tolerance needs trimming on the board.
   * - rf pad
     - 10 fF
     - A small TopMetal2-only pad. The kit's bondpad model is empty, so every bench adds
       the pad as the kit's parasitic capacitor of 10 fF, which follows the capacitor
       corner. The inductor value is tuned to exactly this pad, and a pad of any other
       capacitance needs the inductor retuned.
   * - storage capacitor
     - 10 uF on vstore
     - Charge time from the model below.
   * - tag
     - on vload and gnd, pg as its enable
     - The switch drops at most 50 mV at 10 uA. While the switch is open, vload must not
       stand more than about 0.3 V above vstore: the pass device's drain junction to its
       well at vstore then conducts, 44 nA at 0.3 V at tt and 0.76 uA at ff_hot
       (switch_reverse, extracted). Part of that current returns charge to the store, and
       part goes to the substrate through the well's parasitic PNP, so a tag whose
       decoupling holds vload above a sagging store loses that charge. The switch keeps one
       pass device with its well on vstore. Blocking the path takes two in series with a
       switched well, each twice as wide for the same 50 mV drop at 10 uA, and the
       condition arises only when the store sags below the tag's own decoupling while pg is
       low, which the tag avoids by keeping its decoupling small against the store.

Specification
-------------

The figures are from one ``.ci/run`` on a clean clone of this tree: the sign-off command's
run of signoff/lesrec.toml at tt (27 C), ss_cold (slow, 0 C) and ff_hot (fast, 70 C).
Extracted means the five blocks from their layouts, with the top level's estimated wire
loads, schematic means the same run of signoff/schematic.toml on the blocks' schematics, and
model means the Verilog-A model fitted at that corner. The margin is to the
limit at the worst corner, and a row with several conditions shows its worst at each
corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Source
   * - held_current, 1.2 V, -25 dBm
     - at least 150 nA
     - 155.5
     - 4.77
     - 190.2
     - -145.2 nA at ss_cold, unmet
     - extracted
   * - held_current_typical (project row), tt alone
     - at least 150 nA
     - 155.5
     -
     -
     - 5.5 nA at tt
     - extracted
   * - held_current_30dbm (stretch), tt
     - at least 40 nA
     - 1.15
     -
     -
     - -38.85 nA at tt, unmet
     - extracted
   * - net_current (recorded), 1.2 V
     - recorded
     - 112.5
     - -23.2
     - 123.5
     - recorded
     - extracted
   * - net_at_threshold, 1.45 V
     - above 0 nA
     - 84.2
     - -22.8
     - 79.6
     - -22.8 nA at ss_cold, unmet
     - extracted
   * - quiescent, 1.2 V, tt
     - at most 100 nA
     - 43.1
     -
     -
     - 56.9 nA at tt
     - extracted
   * - pg_rise
     - 1.05 to 1.45 V
     - 1.219
     - 1.267
     - 1.181
     - 0.131 V at ff_hot
     - extracted
   * - pg_fall
     - at least 1.02 V
     - 1.094
     - 1.152
     - 1.040
     - 0.020 V at ff_hot
     - extracted
   * - pg_hysteresis
     - at least 100 mV
     - 125.1
     - 115.5
     - 141.4
     - 15.5 mV at ss_cold
     - extracted
   * - pg_rise_mismatch, 30 samples, ss_cold
     - 1.05 to 1.45 V
     -
     - 1.239 to 1.289
     -
     - 0.161 V
     - extracted
   * - pg_rise_sigma, 30 samples, ss_cold
     - at most 30 mV
     -
     - 12.08
     -
     - 17.92 mV
     - extracted
   * - pg_edge_level (project row), function run
     - at least 1.05 V
     - 1.511
     - 1.486
     - 1.425
     - 0.375 V at ff_hot
     - extracted
   * - pg_single_rise (project row), pg rises on a 0.05 V/ms triangle through both thresholds
     - exactly 1
     - 1
     - 1
     - 1
     - met
     - extracted
   * - switch_single_close (project row), switch closings on the same triangle
     - exactly 1
     - 1
     - 1
     - 1
     - met
     - extracted
   * - pg_single_rise_mismatch and switch_single_close_mismatch (project rows), 30 samples
     - exactly 1
     -
     - 1 in every sample
     -
     - met
     - extracted
   * - pg_rise
     - 1.05 to 1.45 V
     - 1.219
     - 1.267
     - 1.181
     - 0.131 V at ff_hot
     - schematic
   * - pg_hysteresis
     - at least 100 mV
     - 124.3
     - 114.3
     - 140.8
     - 14.3 mV at ss_cold
     - schematic
   * - the four edge rows above
     - exactly 1
     - 1
     - 1
     - 1
     - met, 1 in every sample
     - schematic
   * - reference_starts, 10 us and 1 ms ramps
     - at least 1 nA
     - 7.47
     - 5.09
     - 12.74
     - 4.09 nA at ss_cold
     - extracted
   * - reference_settled (project row), same ramps
     - at least 0.5 of settled
     - 1.000
     - 1.000
     - 1.000
     - 0.500 at tt
     - extracted
   * - pg_low_below_0v9, same ramps
     - at most 0.3 V
     - 0.115
     - 0.142
     - 0.074
     - 0.158 V at ss_cold
     - extracted
   * - pg_low_creep, 40 ms ramp
     - at most 0.3 V
     - 0.029
     - 0.056
     - 0.027
     - 0.244 V at ss_cold
     - extracted
   * - reference_loop
     - at most -3 dB
     - -10.58
     - -10.71
     - -10.35
     - 7.35 dB at ff_hot
     - extracted
   * - function_typical and function, -20 dBm, 2 pF from 1.0 V
     - at most 10 us
     - 2.04
     - 3.51
     - 1.66
     - 6.49 us at ss_cold
     - extracted
   * - detector_draw, vstore 2.5 V
     - at most 150 nA
     - 84.6
     - 62.3
     - 121.0
     - 29.0 nA at ff_hot
     - extracted
   * - tap_error_fast, 0.3 V/us
     - within 30 mV
     - -4.2
     - 6.1
     - -12.1
     - 17.9 mV at ff_hot
     - extracted
   * - tap_error_slow, 1.0 to 1.45 V on the 1 ms ramp, ss_cold
     - within 30 mV
     -
     - -13.8
     -
     - 16.2 mV at ss_cold
     - extracted
   * - lv_diode_stress, 10 us and 1 ms ramps
     - at most 1.5 V
     - 1.088
     - 1.275
     - 0.865
     - 0.225 V at ss_cold
     - extracted
   * - switch_drop, 10 uA, vstore 1.05 V
     - at most 50 mV
     - 21.9
     - 27.9
     - 18.3
     - 22.1 mV at ss_cold
     - extracted
   * - switch_leakage, vstore 2.5 V
     - at most 1 nA
     - 0.00061
     - 2e-05
     - 0.052
     - 0.948 nA at ff_hot
     - extracted
   * - switch_reverse (recorded), vload 0.3 V above a 1.0 V store
     - recorded
     - 44.2
     - 2.4
     - 763.9
     - recorded
     - extracted
   * - model_agreement, 1.2 V, -25 dBm
     - at most 15 %
     - 0.47
     - 12.11
     - 3.61
     - 2.89 % at ss_cold
     - model against extracted
   * - model_agreement_settled (project row), against a settled held run
     - at most 15 %
     - 0.47
     - 12.11
     - 3.61
     - 2.89 % at ss_cold
     - model against extracted
   * - model_held_current, tt
     - at least 150 nA
     - 156.3
     -
     -
     - 6.3 nA at tt
     - model
   * - charge_time (recorded), 10 uF from 0 V, -25 dBm
     - recorded
     - 60.4 s
     - stalls at 1.05 V
     - 53.6 s
     - recorded
     - model


Rows that stand unmet
---------------------

held_current misses at ss_cold. The inductor has one value, chosen for tt, and the kit's
capacitor corners move the core's input capacitance by several percent, while the loaded Q of
about 16 leaves a half-power bandwidth of about 6 % in capacitance. At ss_cold the input
capacitance rises to 39.7 fF against the 38.1 fF that the inductor resonates, and the lv
diode drop rises by about 90 mV, so the rf amplitude stays near 0.53 V where 150 nA at 1.2 V
would need about 0.65 V. doc/attempts/held_current_analysis.rst gives the bound and the
sizing sweep, and four recorded attempts stand. At ff_hot the row is met on the extracted
netlist, but the extracted wire capacitors do not follow the capacitor corner, and with them
scaled by 0.9 the held current reads 16.2 nA (``make scaled-wires``).

Every held figure starts the chain's nodes near the levels that they hold at tt and is read
once the run has settled, which at ss_cold gives 4.77 nA after 15,000 cycles. Started from
its DC operating point instead, the extracted chain at ss_cold stays near 0.3 nA for about
20,000 cycles and then climbs, to 2.54 nA after 40,000 cycles and still rising, so that run
reaches no figure within the bench's 40 windows (held bench by hand, extracted).

The available power that each corner needs for 150 nA at 1.2 V, interpolated on a
logarithmic current scale between the held runs of doc/data/held_power.csv, is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Power for 150 nA
     - Runs between
   * - tt
     - -25.0 dBm
     - -27.5 and -25 dBm
   * - ss_cold
     - -22.2 dBm
     - -22.5 and -20 dBm
   * - ff_hot
     - -25.4 dBm
     - -27.5 and -25 dBm

net_at_threshold misses at ss_cold for the same reason: the multiplier gives a few nanoamps
at 1.45 V and -25 dBm there, below the detector's draw of about 27 nA. The model's charge run
shows the consequence. At ss_cold and -25 dBm a 10 uF storage node stalls at 1.05 V, where the
multiplier's current meets the detector's draw, and never reaches power-good.

The stretch row held_current_30dbm misses at tt (1.15 nA), because at -30 dBm the rf
amplitude stays near 0.4 V and the ten stages cannot reach 1.2 V with current to spare.

Curves
------

The first line of each table in doc/data/ names the runs that made it. The held current
against input power and against the inductor value come from ``make datasheet-runs``, and
the other three from the sign-off command's run of signoff/lesrec.toml in the clean-clone
``.ci/run`` of this tree, copied into build/ci/, through ``make datasheet-data``. ``make plots`` draws
them.

Held current against available power, storage node held at 1.2 V, extracted multiplier at
each corner:

.. image:: held_power.png
   :width: 640

Held current against the inductor value at tt, -25 dBm, 1.2 V, extracted multiplier, with
the series loss following Q 40:

.. image:: held_inductance.png
   :width: 640

Held current against the storage voltage at -25 dBm, extracted multiplier at each corner
(the model bench's I-V sweep at 0.2 to 1.4 V, with the 1.2 V point from its judged run):

.. image:: held_voltage.png
   :width: 640

Power-good thresholds at each corner and over the 30 mismatch samples at ss_cold,
detector blocks extracted (threshold bench):

.. image:: thresholds.png
   :width: 640

Charge of 10 uF from 0 V at -25 dBm, envelope model with the detector model, fitted at each
corner (model bench). The storage node goes on charging past power-good here, because the
run has no tag load:

.. image:: charge.png
   :width: 640

Model
-----

model/ holds three Verilog-A modules, compiled by OpenVAF (``make model``). They use
continuous-time code only, because OpenVAF compiles cross, timer, transition, idtmod and
absdelay but computes them wrongly.

.. list-table::
   :header-rows: 1

   * - Module
     - Ports
     - Use
   * - multiplier_rf
     - rf vstore gnd
     - The multiplier at rf: the large-signal input resistance of equation (18), Rin =
       Vin/(2 N I) (1 + Cs/Cc)^2, with a fitted divider, a fitted Ck and rf loss in
       parallel, and the output current of equation (16) in its diode form. The amplitude
       is read without a filter from the voltage and its quadrature, v^2 + (dv/dt / omega)^2.
       It runs with the carrier, the bench's inductor and the source.
   * - multiplier_envelope
     - vstore gnd
     - The same multiplier with the source, the inductor and the match inside: it solves the
       match of equations (4) and (15), on or off resonance, together with equation (16),
       so a storage node can be charged for minutes without a carrier. Pa, Ra, L and Q are
       parameters.
   * - detector
     - vstore pg gnd
     - Continuous hysteresis with no events: a state node relaxes to a steep logistic of
       vstore about a threshold that moves from the rising to the falling level as the
       state rises. It draws the detector's supply current against vstore, piecewise
       linear between 0.2 V steps, so a storage node that stalls below the rising threshold
       shows in the charge time.

The model bench (``python3 model/fit.py``, bench model of signoff/lesrec.toml) fits the
model at each corner from the five extracted blocks:

1. The held bench runs the extracted multiplier at -25 dBm with the storage node held at
   0.2, 0.5, 0.8, 1.0 and 1.4 V, and at -30, -27, -23 and -20 dBm with it at 1.2 V, always
   with the bench's own inductor and pad. This covers the range that the model is used for,
   and the fit never uses the judged point, 1.2 V at -25 dBm. Each run starts the chain's
   nodes near the levels that they hold at tt, and goes on in windows of 1000 cycles until
   its last two changes are each within 0.2 % of the current and the tail that they leave,
   if it falls geometrically, is within 1 %, or, for a current under 1 nA, until each
   change is within 2 pA. In the clean-clone run that took 15,000 cycles at ss_cold at
   the judged point and 21,000 at 1.4 V, and 4,000 to 11,000 at tt and ff_hot. A run that
   does not settle within 40 windows prints no current, and the bench stops.
2. Equation (16) is fitted to the nine currents, relative to their size, against the rf
   amplitude of each run: the coupling ratio, the diode drop at 150 nA, the slope factor
   and the stage's transfer capacitance in the series term. The fitted transfer capacitance
   lies well under the drawn 82 fF, because over this range the term also carries the
   diodes' rising resistance at low current.
3. The divider of equation (18) and the rf loss come from the rf conductance at the four
   levels. Ck then starts at the value read from the rf fundamental and is fitted, within
   2 %, so that the envelope form meets the transistors' rf amplitude at every fit point.
   Off resonance a few millivolts of amplitude, which a fifth of a femtofarad moves, change
   the current by tens of percent.
4. The rf form with the carrier and the envelope form both run at 1.2 V and -25 dBm, and the
   rf form's current is compared with the extracted transistors' (error_pct). The two forms
   agree within 0.002 %.
5. The detector runs on a slow storage staircase and ramp, which gives its supply current
   at each 0.2 V step and its rising and falling thresholds.
6. The envelope form and the detector model charge 10 uF from 0 V at -25 dBm, and the bench
   prints the time at which pg reaches half of vstore, or the level at which the storage
   node stalls.

``make model-range`` compares the envelope form with the extracted transistors at thirteen
points that the fit never uses, at every corner (doc/model_range.rst): the worst errors are
-3.0 % at tt, 31.1 % at ss_cold, at -24 dBm and 1.2 V, where the transistors give 23.6 nA,
and -6.9 % at ff_hot.

Fitted at each corner in the clean-clone run named in the specification:

.. list-table::
   :header-rows: 1

   * - Fitted constant
     - tt
     - ss_cold
     - ff_hot
   * - coupling ratio
     - 0.8943
     - 0.9450
     - 0.8735
   * - diode drop at 150 nA
     - 0.378 V
     - 0.484 V
     - 0.271 V
   * - slope factor
     - 1.346
     - 1.224
     - 1.249
   * - transfer capacitance
     - 4.40 fF
     - 2.26 fF
     - 4.20 fF
   * - divider (1 + Cs/Cc)^2
     - 1.119
     - 1.099
     - 1.129
   * - Ck with the pad
     - 38.01 fF
     - 39.42 fF
     - 36.60 fF
   * - rf loss
     - 0.088 uS
     - 0.048 uS
     - 0.307 uS
   * - model held current
     - 156.3 nA
     - 5.35 nA
     - 183.4 nA
   * - extracted held current
     - 155.5 nA
     - 4.77 nA
     - 190.2 nA
   * - rising and falling threshold
     - 1.222 and 1.092 V
     - 1.271 and 1.149 V
     - 1.183 and 1.038 V
   * - 10 uF to power-good
     - 60.4 s
     - stalls at 1.05 V
     - 53.6 s

Changes from the 90 nm original
-------------------------------

The rectenna paper ('A rectenna model based on MOSFETs for microwave energy harvesting at
ultra-low power levels') models the technique in a typical 90 nm CMOS process. Lesrec keeps
its equations and changes what SG13G2 and the product need.

Threshold. The paper's PMOS has a threshold of -0.26 V and a slope factor of 1.1. The
SG13G2 lv PMOS drops 0.347 V at 150 nA when diode-connected with its n-well on its source
(tt, own DC sweep of w 1 um l 0.13 um), 0.449 V at ss_cold and 0.230 V at ff_hot, with a
slope factor near 1.5. The detuned corners lose most of their current partly because the
drop moves by about 100 mV from tt to either of them. Tying the n-well of the diode into each hold node to its gate
recovers 53 mV of drop at tt (0.294 V). The diode into each coupled node keeps its n-well
on its source, because a well on the coupled node would add 2.9 fF to Ck and forward-bias
to the substrate on every negative peak.

Input resistance. The paper's equation (18) is a small-signal result and gives 24 to
32 kOhm for this multiplier. The diodes conduct only near the crest, so the sizing script
and the model use the large-signal form Rin = Vin/(2 N I)(1 + Cs/Cc)^2, which gives
about 200 kOhm at the held point and agrees with the rf current of the held bench.

MIM bottom-plate parasitics. The kit's cap_cmim model has no bottom plate. The coupling
capacitors' Metal5 bottom plates face rf and add about 7.2 fF to the substrate there, about
a fifth of Ck, which lowers the inductor value and, through the capacitor corner, detunes
the match. The schematic carried them as estimated loads until the multiplier was drawn,
and the extraction now carries them. The extraction writes them as fixed values that do not
follow the capacitor corner, which is listed as open in signoff/pending.

Device limits. The kit rates sg13_lv devices at 1.5 V and sg13_hv devices at 3.3 V from
drain to source (the headers of its MOS corner libraries), and the storage node spans 0 to
2.5 V. Earlier builds of this datasheet gave 1.65 V for the lv diodes, which was wrong.
The hv clamps across each stage pair divide a storage
node pulled up from outside over the hold column, so no lv diode sees more than 1.28 V on
the sign-off storage ramps (lv_diode_stress). A strong field is outside the rows: with a
light load the multiplier's own output rises with the input power, and the strong-field
sweep below gives the power at which the lv rating is reached. The input limiter is later
work.

Strong fields and the shunt capacitor
-------------------------------------

``make strong-field`` holds the storage node on the multiplier's own hold capacitor and a
1 GOhm leak, and reads the open-circuit storage level and the largest voltage across any
lv diode against the available power, extracted multiplier at tt (doc/strong_field.rst).
The open-circuit level settles slowly, so each point runs from under and from over its
level, and the table gives both ends.

.. list-table::
   :header-rows: 1

   * - Pa
     - Open-circuit vstore
     - Largest lv diode voltage
   * - -30 dBm
     - 1.550 to 1.725 V
     - 0.552 to 0.583 V
   * - -25 dBm
     - 2.588 to 2.668 V
     - 0.918 to 0.928 V
   * - -20 dBm
     - 2.938 to 2.991 V
     - 1.132 to 1.137 V
   * - -15 dBm
     - 3.049 to 3.085 V
     - 1.246 to 1.248 V
   * - -10 dBm
     - 3.131 to 3.159 V
     - 1.356 to 1.357 V
   * - -5 dBm
     - 3.200 to 3.219 V
     - 1.478 V

The lv diodes stay below their 1.5 V rating up to -5 dBm at tt (1.478 V there), so no
input power at which the rating is reached at tt can be given from these runs. An unloaded storage node passes its
2.5 V span from about -25.9 to -25.4 dBm, interpolated between -30 and -25 dBm, and the hv
clamps hold it near 3.2 V at -5 dBm, close to the hv devices' 3.3 V. The tag's own draw
normally keeps the node lower. One run at ss_cold and -5 dBm did not settle within its
windows; it bounds the level there under 3.110 V and the largest lv diode voltage at
1.536 V, which is over the 1.5 V rating. Until the strong-field protection is built, the
lesrec has no rated input power above which the lv rating holds at every corner, and the
point is listed in signoff/pending. ff_hot was not run.

``make cm-sweep`` moves the shunt MIM Cm by 10 % either way at tt, extracted
(doc/cm_sweep.rst). A MIM 10 % smaller than the minimum plate cannot be drawn, so -10 % is
the drawn multiplier beside a bench capacitor of -0.215 fF.

.. list-table::
   :header-rows: 1

   * - Cm
     - Held current
     - Ck from the rf fundamental
   * - 2.150 fF, drawn
     - 155.56 nA
     - 38.289 fF
   * - plus 10 %, drawn 1.14 by 1.27 um
     - 150.48 nA
     - 38.509 fF
   * - minus 10 %, bench capacitor
     - 154.51 nA
     - 38.072 fF

A Cm 10 % larger leaves the held current at tt 0.5 nA above its limit, which is the
margin of the typical row against the MIM's own tolerance.

No logic
--------

Lesrec has no synthesised logic, so no OpenROAD flow, timing view or logic fault applies.
Standard cells are 1.2 V thin-oxide devices and cannot sit on a storage node that spans
2.5 V, and the comparator's hysteresis already gives the state that a controller would
hold.
