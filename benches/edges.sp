power-good and load switch edges on a slow storage triangle through both thresholds
.include ../circuits/multiplier.spice
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice
.include ../circuits/inductor.spice
.include ../circuits/lesrec.spice

* slope through the threshold window, in V/ms
.param slope=0.05
.param t_up={0.5/slope}
.param t_down={0.7/slope}
.csparam t_stop={(2+t_up+t_down)*1m}

* largest step away from the edges
.param tmax=20u
.csparam t_max={tmax}

* storage triangle
* The store reaches 0.9 V in 1 ms and 1.0 V at 2 ms, so the bias has settled
* before the window. It then rises to 1.5 V and falls to 0.8 V at the slope,
* past the highest rising and the lowest falling threshold allowed.
VSUPPLY supply 0 pwl(0 0 1m 0.9 2m 1.0 {(2+t_up)*1m} 1.5 {(2+t_up+t_down)*1m} 0.8)
RSUPPLY supply vstore 1k

* storage capacitor
* Behind 1 kOhm, 1 nF follows the triangle within 1 us.
.param cstore=1n
CSTORE vstore 0 {cstore}

* antenna at rest
* rf sits on its dc path, the source resistance and the inductor, with the pad.
VRF source 0 0
RA source antenna 50
XL antenna rf inductor
XPAD rf 0 cparasitic c=10f

xlesrec rf vstore vload pg 0 lesrec

* tag load
RLOAD vload 0 10Meg
CLOAD vload 0 0.1p

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xlesrec.xcomparator.decide xlesrec.xcomparator.pgb pg xlesrec.ready xlesrec.xthreshold.starved xlesrec.xswitch.gate
+ xlesrec.pbias xlesrec.nbias xlesrec.vref xlesrec.xreference.gate xlesrec.xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) v(pg) v(xlesrec.xswitch.gate)
tran 1u $&t_stop 0 $&t_max

* waveforms for analysis/edges.py, which counts the edges
set wr_singlescale
set wr_vecnames
wrdata edges.data v(vstore) v(pg) v(xlesrec.xswitch.gate)
.endc
.end
