.subckt lesrec rf vstore vload pg gnd
xmultiplier rf vstore gnd multiplier
xreference vstore gnd pbias nbias reference
xthreshold vstore gnd pbias nbias vsense vref ready threshold
xcomparator vstore gnd nbias vsense vref ready pg comparator
xswitch vstore vload pg gnd switch
.ends lesrec
