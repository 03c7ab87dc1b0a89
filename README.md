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

@RESULTS@

## Use

| Command | What it does |
|---|---|
| `make` | prints the sizing script's design point and runs the whole IP at typical (the function bench), with its figures |
| `make check` | the test command: pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

Longer runs have their own targets, and their results are kept in doc/review_runs.rst.

| Target | Run |
|---|---|
| `make opposite-state` | function at ff_hot and quiescent at tt, each started with pg high |
| `make dead-reference` | quiescent and loop on a copy whose reference has no start-up; both must print no figure |
| `make creep` | the slow 0 to 1.1 V storage ramp at ff_hot |
| `make half-slope` | the threshold bench at tt at its own slope and at half of it |
| `make cputime` | the run time of each bench from the last `signoff run` |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 with the kit's OSDI models | every bench |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | devices, corners and mismatch |
| Python 3 with numpy, scipy, pytest and matplotlib | the sizing script, its tests and the plots |
| GNU make and patch | the targets above |

.ci/run installs the Python packages, make and patch, and runs `make check`.

## Tree

| Folder | Holds |
|---|---|
| circuits/ | one block a file (multiplier, reference, threshold, comparator, switch), the top-level wiring lesrec.spice, and inductor.spice |
| benches/ | ngspice decks, one a figure group |
| analysis/ | the sizing script rectenna.py and the run-time summary cputime.py |
| signoff/ | lesrec.toml, the locked lesrec.limits.toml, and pending |
| tests/ | pytest for the Python code, and faults/ for deliberate test patches |
| doc/ | the design review, the failures met, and the review runs |
