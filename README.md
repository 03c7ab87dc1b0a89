# Lesrec

Lesrec is a 2.45 GHz RF energy-harvesting front end for a battery-free sensor tag on
IHP SG13G2. A subthreshold Dickson multiplier of diode-connected sg13_lv_pmos devices,
placed behind an L-type match that boosts the antenna voltage, charges an external
storage capacitor. A nanopower detector on sg13_hv devices runs from the storage node
alone. Once the storage node passes the rising threshold it raises power-good (pg) and
closes a PMOS load switch that hands the stored energy to the tag, and it opens the
switch again below the falling threshold.

```
 50 ohm         L (Q 40)        +----------------------- lesrec -------------------------+
 source --R--/\/\--LLLL------ rf --+-- multiplier --+---------------- switch ------- vload --> tag
 Pa, 2.45 GHz                    |  (N diodes,     |                  ^
                                 Cm  Cc, Cl)     vstore -- Cstore     |
                                                   |                  |
                  reference --pbias/nbias--+-- threshold --vsense/vref--+-- comparator -- pg
                                                  `---- ready -----------^
```

The matching inductor is off the core. circuits/inductor.spice models it as a series
L and R for a Q of 40, with one value at every corner.

## Results

Every figure below is from one `.ci/run` on a clean clone of this tree, which runs `signoff
run` on each configuration in signoff/, at the corner named (tt 27 C, ss_cold ss 0 C,
ff_hot ff 70 C). Every figure is extracted: each bench simulates the five blocks extracted
from their layouts, with the top level's estimated wire loads from circuits/lesrec.spice,
except the model rows, which are the Verilog-A model fitted at the corner, and the rows
marked schematic, which signoff/schematic.toml judges on the schematics with their junction
areas and estimated wire loads. RF benches
integrate with the trapezoidal rule at 10 ps on a carrier pre-warped to the step. The
held bench starts the chain near its typical levels and runs on in windows of 1000 cycles,
up to 40, until its last two changes are each within 0.2 % of the current and the tail that
they leave, if it falls geometrically, is within 1 %, or under 1 nA until each change is
within 2 pA. It reads each window from the output charge between two crossings of the
source of the same phase. At ss_cold that takes 15,000 cycles. The net bench reads two
windows of 500 cycles after the first 1000 and does not wait for the chain, so its ss_cold
figures hold a multiplier that has not settled. The detector benches bound their time step at the pg and ready edges with benches/edge_guard.va,
because the kit's compiled PSP103 has no voltage limiting and a long step across a
regenerative edge runs its Newton iterate to NaN. `make edge-robustness` shows every figure
unmoved with the store and the step changed (its last whole run was on the comparator
before its pgb keeper, doc/review_runs.rst). Rows that
are not met are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| held_current, held at 1.2 V, -25 dBm | at least 150 nA | 155.5 | 4.77 | 190.2 | met at tt and ff_hot |
| held_current_typical (project row), tt alone | at least 150 nA | 155.5 | | | met |
| held_current_30dbm (stretch) | at least 40 nA | 1.15 | | | missed |
| net_current (recorded), held at 1.2 V | | 112.5 | -23.2 | 123.5 (pg high) | recorded |
| net_at_threshold, held at 1.45 V | above 0 nA | 84.2 | -22.8 | 79.6 | met at tt and ff_hot |
| quiescent at 1.2 V | at most 100 nA | 43.1 | | | met |
| pg_rise | 1.05 to 1.45 V | 1.219 | 1.267 | 1.181 | met |
| pg_fall | at least 1.02 V | 1.094 | 1.152 | 1.040 | met |
| pg_hysteresis | at least 100 mV | 125.1 | 115.5 | 141.4 | met |
| pg_rise_mismatch, 30 samples | 1.05 to 1.45 V | | 1.239 to 1.289 | | met |
| pg_rise_sigma, 30 samples | at most 30 mV | | 12.08 | | met |
| reference_starts, 10 us and 1 ms ramps | at least 1 nA | 7.47 | 5.09 | 12.74 | met |
| reference_settled (project row), same ramps | at least half the settled current | 1.00 | 1.00 | 1.00 | met |
| pg_low_below_0v9, same ramps | at most 0.3 V | 0.115 | 0.142 | 0.074 | met |
| pg_low_creep, 40 ms ramp to 1.1 V | at most 0.3 V | 0.029 | 0.056 | 0.027 | met |
| reference_loop | at most -3 dB | -10.58 | -10.71 | -10.35 | met |
| function_typical, -20 dBm, 2 pF from 1.0 V | at most 10 us | 2.04 | | | met |
| function | at most 10 us | 2.04 | 3.51 | 1.66 | met |
| pg_edge_level (project row), function run | at least 1.05 V | 1.511 | 1.486 | 1.425 | met |
| pg_single_rise (project row), pg rises on a 0.05 V/ms triangle through both thresholds | exactly 1 | 1 | 1 | 1 | met |
| switch_single_close (project row), switch closings on the same triangle | exactly 1 | 1 | 1 | 1 | met |
| pg_single_rise_mismatch and switch_single_close_mismatch (project rows), 30 samples | exactly 1 | | 1 in every sample | | met |
| pg_rise, schematic | 1.05 to 1.45 V | 1.219 | 1.267 | 1.181 | met |
| pg_hysteresis, schematic | at least 100 mV | 124.3 | 114.3 | 140.8 | met |
| the four edge rows above, schematic | exactly 1 | 1 | 1 | 1 | met, 1 in every sample |
| detector_draw at vstore 2.5 V | at most 150 nA | 84.6 | 62.3 | 121.0 | met |
| tap_error_fast, 0.3 V/us | within 30 mV | -4.2 | 6.1 | -12.1 | met |
| tap_error_slow, 1.0 to 1.45 V on the 1 ms ramp | within 30 mV | | -13.8 | | met |
| lv_diode_stress, 10 us and 1 ms ramps | at most 1.5 V | 1.088 | 1.275 | 0.865 | met |
| switch_drop at 10 uA, vstore 1.05 V | at most 50 mV | 21.9 | 27.9 | 18.3 | met |
| switch_leakage at vstore 2.5 V | at most 1 nA | 0.0006 | 0.00002 | 0.052 | met |
| switch_reverse (recorded), vload 0.3 V above a 1.0 V store | | 44.2 | 2.4 | 763.9 | recorded |
| model_agreement, model against extracted at 1.2 V, -25 dBm | at most 15 % | 0.47 | 12.11 | 3.61 | met |
| model_agreement_settled (project row), the same against a settled held run | at most 15 % | 0.47 | 12.11 | 3.61 | met |
| model_held_current, model at 1.2 V, -25 dBm | at least 150 nA | 156.3 | | | met |
| charge_time (recorded), model, 10 uF from 0 V at -25 dBm | | 60.4 s | stalls at 1.05 V | 53.6 s | recorded |

The four drawn detector blocks pass their own configurations: signoff/reference.toml
(reference_starts, on the reference alone), threshold.toml (pg_rise), comparator.toml
(pg_hysteresis, with the planted hysteresis fault caught) and switch.toml (switch_drop, on
the switch alone) each end in SIGNOFF PASS with DRC, LVS and extraction. signoff/schematic.toml,
with its own limits file, runs the threshold and edges benches on the schematics and ends in
SIGNOFF PASS.

The held current at tt is the design's principal figure and its principal risk. The
inductor has one value, 110.7 nH, tuned to the extracted multiplier at tt, and the typical
figure holds only within about 0.7 % of it. At ss_cold the diode drop rises by about 90 mV
while Ck moves away from the inductor, so the held current collapses there. The extracted
wire capacitors do not follow the capacitor corner, so the ff_hot figure reads optimistic:
`make scaled-wires` gives 16.2 nA at ff_hot and 0.016 nA at ss_cold with the wire
capacitors scaled by 0.9 and 1.1. doc/attempts/held_current_analysis.rst gives the bound
and the sweep behind these figures. pg_rise_sigma reads 12.08 mV on the fixed seed and
14.43 mV pooled over 120 samples of four seeds (`make pooled-sigma`, doc/pooled_sigma.rst),
because the mirrors that set the PTAT term use one unit on both sides and every large term
of the spread got four times its area (doc/mismatch.rst).

The model (model/, Verilog-A compiled by OpenVAF) is fitted at each corner by the model
bench from the extracted multiplier's held runs over the range it is used for, never at the
judged point, and from a slow run of the extracted detector. Its rf form, run with the
carrier and the bench's inductor, and its envelope form agree within 0.002 %. `make
model-range` compares it with the transistors at thirteen points off its fit
(doc/model_range.rst, worst -3.0 %, 31.1 % and -6.9 % at tt, ss_cold and ff_hot). At
ss_cold the storage node stalls at 1.05 V, where the multiplier's current meets the
detector's draw, so no charge time is printed there. doc/datasheet.rst is the integrator's
reference, with the blocks' areas, the model's constants and the main curves.

Every block is drawn by a short klayout.db script in layout/, with pictures in doc/. The
planted missing via is caught by LVS, the planted hysteresis fault (schematic and layout
script alike) by pg_hysteresis at every corner, and the planted coupling capacitor on gnd
(likewise) by held_current_typical and by model_held_current at tt.

The clean-clone `.ci/run` that made these figures took 29.0 minutes on 8 cores, with
/usr/bin first on PATH and HOME empty. The run time of each bench, each run on one core, is
from `make cputime` in that run. The benches of all configurations summed 7,070 s, and `make
cputime` estimates 3,535 s of simulation on 2 cores, where `make signoff` runs the
configurations in turn on both. The other configurations' benches took 46 s (comparator),
362 s (multiplier), 36 s (reference, on the reference alone), 18 s (switch, on the switch
alone), 44 s (threshold) and 423 s (schematic, threshold and edges on the schematics). Most
benches ran about a fifth faster in this run than in the clean-clone run before it, so the
machine's speed differs from run to run as well.

| Bench | Runs | Total (s) | Longest (s) | Longest run |
|---|---|---|---|---|
| function | 3 | 1739 | 847 | ss_cold |
| model | 3 | 1531 | 738 | ss_cold, ten held runs, the detector run and the model runs |
| net | 6 | 1403 | 402 | ff_hot, run twice because 1.2 V is above its rising threshold |
| edges | 33 | 320 | 12 | ss_cold, sample 8 |
| held | 4 | 277 | 123 | ss_cold, 15,000 cycles |
| threshold | 33 | 244 | 9 | ss_cold, sample 3 |
| loop | 3 | 209 | 72 | ss_cold |
| stress | 6 | 169 | 36 | ss_cold, 1 ms ramp |
| creep | 3 | 111 | 45 | ss_cold |
| tap | 4 | 82 | 32 | ss_cold, 1 ms ramp |
| startup | 6 | 42 | 8 | ss_cold, 1 ms ramp |
| draw | 3 | 11 | 4 | ss_cold |
| quiescent | 1 | 4 | 4 | tt |
| switchload | 3 | 3 | 1 | ss_cold |

Each bench's minutes in signoff/lesrec.toml is at least five times its longest run in this
run and in the two clean-clone runs before it (function 120, model 90, net 60, held 20).

## Use

| Command | What it does |
|---|---|
| `make` | builds every block's GDS, prints the sizing script's design point and runs the whole IP at typical (the function bench), with its figures |
| `make check` | the test command: builds the GDS, the models and the benches' time-step guard, runs pytest, then `signoff run` on each configuration in signoff/, never more runs at once than cores, then prints signoff/pending |

`make check` ends in SIGNOFF OPEN at present, because the rows and parts in
signoff/pending are not met or not built yet. Longer runs have their own targets, and
their results are kept in doc/review_runs.rst, doc/crossings.rst, doc/mismatch.rst,
doc/pooled_sigma.rst, doc/design_review.rst and doc/attempts/.

| Target | Run |
|---|---|
| `make layout` | each block's GDS in build/, as signoff checks it, without no-fill markers |
| `make nofill` | each block with the kit's no-fill markers in build/nofill/, and the kit's own DRC with antenna rules on each |
| `make model` | the Verilog-A models compiled by OpenVAF into build/model/ |
| `make picture` | each block's layout picture in doc/ from its built GDS |
| `make held-ceiling` | the sizing script's sweep of held current at every corner, with one inductor and with the inductor retuned |
| `make step-check` | each RF bench at every corner at its own step and at half of it |
| `make crossings` | each block's shortest bench at the crossings in review/crossings.toml |
| `make scaled-wires` | held on the extracted multiplier with its wire capacitors scaled by 1.1 at ss_cold and 0.9 at ff_hot |
| `make opposite-state` | function at ff_hot and quiescent at tt, each started with pg high |
| `make dead-reference` | quiescent and loop on a copy whose reference has no start-up, where neither may print its figure |
| `make creep` | the slow 0 to 1.1 V storage ramp at ff_hot |
| `make half-slope` | the threshold bench at tt at its own slope and at half of it |
| `make cputime` | the run time of each bench and of each configuration from the last `make check`, their sum, and the wall time that `make signoff` would take on 2 cores |
| `make edge-robustness` | each detector bench at every corner with its store moved by 1 % and its largest step halved, the tap bench's recorded failing case, the hysteresis fault's threshold runs and the draw bench on the third pg_rise_sigma attempt's circuits (doc/review_runs.rst) |
| `make contributions` | the threshold bench at ss_cold on the schematics with one device group's mismatch at a time, each group's share of the rising threshold's spread (doc/mismatch.rst) |
| `make pooled-sigma` | pg_rise_sigma, extracted, on the fixed seed and seeds 2 to 4, with every sample's range, into doc/pooled_sigma.rst |
| `make model-range` | the model against the extracted transistors at thirteen points that its fit never uses, at every corner (doc/model_range.rst) |
| `make datasheet-runs` | held current against input power at each corner and against the inductor value at tt, into doc/data/ |
| `make datasheet-data` | the model bench's I-V sweeps and charge curves and the threshold runs of the last `make check`, into doc/data/ |
| `make plots` | the datasheet's PNGs in doc/ from doc/data/ |
| `make strong-field` | open-circuit storage voltage and the largest lv diode voltage against input power, recorded in doc/strong_field.rst |
| `make cm-sweep` | held current at tt with Cm moved by plus and minus 10 %, recorded in doc/cm_sweep.rst |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 with the kit's OSDI models | every bench |
| KLayout with its Python module | the layout script and its picture |
| OpenVAF | compiles the Verilog-A models for ngspice |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | devices, PCells, corners, mismatch, DRC and LVS |
| Python 3 with its venv module | build/venv, which make fills from requirements.txt (numpy, scipy, pytest, matplotlib) for the sizing script, the model bench, the tests and the plots |
| GNU make and patch | the targets above |

.ci/run installs make, patch, rsync and, where python3 lacks it, Debian's venv package,
puts build/venv/bin first on PATH, checks that signoff, ngspice, KLayout, OpenVAF and the
kit are present, and runs `make check` and `make cputime`. Every target that starts
simulations starts no more at once than CORES, which defaults to the machine's cores.

## Tree

| Folder | Holds |
|---|---|
| circuits/ | one block a file (multiplier, reference, threshold, comparator, switch), the top-level wiring lesrec.spice, and inductor.spice |
| layout/ | one klayout.db script a block, their module of drawing helpers draw.py, the picture script, and the script that scales the extracted wire capacitors |
| benches/ | ngspice decks, one a figure group, and edge_guard.va, the time-step guard that the detector benches load |
| model/ | the Verilog-A models, their decks and fit.py, the model bench's command |
| analysis/ | the sizing script rectenna.py, the edges bench's edge count edges.py, the run-time summary cputime.py, the edge robustness, mismatch share and pooled sigma runs, and the datasheet's run and table scripts |
| signoff/ | lesrec.toml and one configuration a drawn block, their locked limits files, schematic.toml with its own limits for the rows on the schematics, edges.limits.toml with the edge-count rows that lesrec.toml and schematic.toml both judge, and pending |
| review/ | configurations and patches that CI does not run: the crossings, the scaled wire capacitors, the strong-field and Cm sweeps, the inductor sweep and the model's range |
| tests/ | pytest for the Python code, cases/ for its inputs, and faults/ for deliberate test patches |
| doc/ | the datasheet with its plots, plot script and tables (data/), the design review, the failures met, the review runs, the crossings, the mismatch shares and pooled sigma, the model's range, the layout pictures, and the recorded attempts and analysis of unmet rows (attempts/) |
