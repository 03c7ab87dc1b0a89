.subckt lesrec rf vstore vload pg gnd
xmultiplier rf vstore gnd multiplier
xreference vstore gnd pbias nbias reference
xthreshold vstore gnd pbias nbias vsense vref ready threshold
xcomparator vstore gnd nbias vsense vref ready pg comparator
xswitch vstore vload pg gnd switch

* wires between blocks
* The top level is not drawn. The detector blocks stand in a row, reference,
* threshold generator, comparator and switch, and each wire is priced at 0.08 fF/um
* of Metal2 over the substrate for its estimated run.
XC_PBIAS pbias gnd cparasitic c=8f             ; about 100 um, reference to the threshold mirrors
XC_NBIAS nbias gnd cparasitic c=16f            ; about 200 um, reference past the threshold to the comparator tail
XC_VSENSE vsense gnd cparasitic c=4f           ; about 50 um, tap to the comparator's input pair
XC_VREF vref gnd cparasitic c=4f               ; about 50 um, beside vsense
XC_READY ready gnd cparasitic c=4f             ; about 50 um, beside vsense
XC_PG pg gnd cparasitic c=4f                   ; about 50 um, comparator to the switch driver
XC_VLOAD vload gnd cparasitic c=8f             ; about 100 um, switch to the tag's pad
.ends lesrec
