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

Every figure below is from the schematic, in one `signoff run signoff/lesrec.toml` of
this tree, at the corner named (tt 27 C, ss_cold ss 0 C, ff_hot ff 70 C). Rows that
are not met are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| held_current, held at 1.2 V, -25 dBm | at least 150 nA | 164.3 | 0.049 | 28.4 | met at tt only |
| held_current_30dbm (stretch) | at least 40 nA | 1.38 | | | missed |
| net_current (recorded), held at 1.2 V | | 120.6 | -28.6 | -45.4 (pg high) | recorded |
| net_at_threshold, held at 1.45 V | above 0 nA | 82.0 | -27.7 | -90.7 | met at tt only |
| quiescent at 1.2 V | at most 100 nA | 43.8 | | | met |
| pg_rise | 1.05 to 1.45 V | 1.253 | 1.352 | 1.144 | met |
| pg_fall | at least 1.02 V | 1.127 | 1.237 | 1.000 | met at tt and ss_cold |
| pg_hysteresis | at least 100 mV | 126.0 | 115.6 | 143.9 | met |
| pg_rise_mismatch, 30 samples | 1.05 to 1.45 V | | 1.315 to 1.392 | | met |
| pg_rise_sigma, 30 samples | at most 30 mV | | 21.1 | | met |
| reference_starts, 10 us and 1 ms ramps | at least 1 nA | 7.62 | 5.17 | 13.07 | met |
| pg_low_below_0v9, same ramps | at most 0.3 V | 0.149 | 0.188 | 0.091 | met |
| pg_low_creep, 40 ms ramp to 1.1 V | at most 0.3 V | 0.036 | 0.073 | 0.027 | met |
| reference_loop | at most -3 dB | -8.92 | -9.03 | -8.70 | met |
| function_typical, -20 dBm, 2 pF from 1.0 V | at most 10 us | 2.30 | | | met |
| function | at most 10 us | 2.30 | no closure | 1.64 | met at tt and ff_hot |
| lv_diode_stress, 10 us and 1 ms ramps | at most 1.65 V | 1.093 | 1.281 | 0.870 | met |
| switch_drop at 10 uA, vstore 1.05 V | at most 50 mV | 23.2 | 29.5 | 19.4 | met |
| switch_leakage at vstore 2.5 V | at most 1 nA | 0.0006 | 0.00001 | 0.052 | met |
| model_agreement | at most 15 % | | | | the model is not built |

The held current at tt is the design's principal figure and its principal risk. At
ss_cold the diode drop rises by about 90 mV and Ck moves against an inductor fixed at
its tt value, and the held current collapses. At ff_hot Ck falls by about 8 % at a
loaded Q near 16, which detunes the match. The extra figures of the held bench at tt
are rin_kohm 187 and ck_ff 37.5.

The sign-off run that made these figures took 29 minutes on 8 cores from a clean
clone, the faults check included. The run time of each bench, each run on one core,
is from `make cputime` after that run.

| Bench | Runs | Total (s) | Longest (s) | Longest run |
|---|---|---|---|---|
| function | 3 | 1569 | 1110 | ss_cold, which runs its whole 10.5 us without closure |
| net | 6 | 3214 | 951 | ff_hot, run twice because 1.2 V is above its rising threshold |
| threshold | 33 | 1555 | 56 | ss_cold, with 30 mismatch samples |
| stress | 6 | 723 | 168 | ss_cold, 1 ms ramp |
| held | 4 | 606 | 154 | tt |
| loop | 3 | 78 | 27 | ss_cold |
| startup | 6 | 45 | 11 | ss_cold, 1 ms ramp |
| creep | 3 | 41 | 14 | ss_cold |
| quiescent | 1 | 3 | 3 | tt |
| switchload | 3 | 1 | 1 | ss_cold |

## Use

| Command | What it does |
|---|---|
| `make` | builds the multiplier's GDS, prints the sizing script's design point and runs the whole IP at typical (the function bench), with its figures |
| `make check` | the test command: builds the GDS, runs pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`make check` ends in SIGNOFF OPEN at present, because the rows and parts in
signoff/pending are not met or not built yet. Longer runs have their own targets, and
their results are kept in doc/review_runs.rst, doc/crossings.rst,
doc/design_review.rst and doc/attempts/.

| Target | Run |
|---|---|
| `make layout` | the multiplier's GDS in build/multiplier.gds |
| `make picture` | doc/multiplier_layout.png from the built GDS |
| `make held-ceiling` | the sizing script's sweep of held current at every corner, with one inductor and with the inductor retuned |
| `make step-check` | each RF bench at every corner at its own step and at half of it |
| `make crossings` | each block's shortest bench at the crossings in review/crossings.toml |
| `make scaled-wires` | held on the extracted multiplier with its wire capacitors scaled by 1.1 at ss_cold and 0.9 at ff_hot |
| `make opposite-state` | function at ff_hot and quiescent at tt, each started with pg high |
| `make dead-reference` | quiescent and loop on a copy whose reference has no start-up, where neither may print its figure |
| `make creep` | the slow 0 to 1.1 V storage ramp at ff_hot |
| `make half-slope` | the threshold bench at tt at its own slope and at half of it |
| `make cputime` | the run time of each bench from the last `signoff run` |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 with the kit's OSDI models | every bench |
| KLayout with its Python module | the layout script and its picture |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | devices, PCells, corners, mismatch, DRC and LVS |
| Python 3 with numpy, scipy, pytest and matplotlib | the sizing script, its tests and the plots |
| GNU make and patch | the targets above |

.ci/run installs the Python packages, make, patch and rsync, checks that signoff,
ngspice, KLayout and the kit are present, and runs `make check`.

## Tree

| Folder | Holds |
|---|---|
| circuits/ | one block a file (multiplier, reference, threshold, comparator, switch), the top-level wiring lesrec.spice, and inductor.spice |
| layout/ | the klayout.db script that draws the multiplier, its picture script, and the script that scales the extracted wire capacitors |
| benches/ | ngspice decks, one a figure group |
| analysis/ | the sizing script rectenna.py and the run-time summary cputime.py |
| signoff/ | lesrec.toml and multiplier.toml, their locked limits files, and pending |
| review/ | configurations that CI does not run: the crossings and the scaled wire capacitors |
| tests/ | pytest for the Python code, and faults/ for deliberate test patches |
| doc/ | the design review, the failures met, the review runs, the crossings, the layout picture, and the recorded attempts and analysis of unmet rows (attempts/) |
