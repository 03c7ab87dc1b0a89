whole IP from -20 dBm, power-good and load switch closing on a 2 pF store
.include ../circuits/multiplier.spice
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice
.include ../circuits/inductor.spice
.include ../circuits/lesrec.spice

.param prf_dbm=-20
.param pg_init=0
.param ra=50
.param frf=2.45g
.param level={prf_dbm}
.param pa={1e-3*pwr(10, level/10)}
.param va={sqrt(8*ra*pa)}

* carrier on the integrator's grid, as in the held bench
.param step=10p
.param pi={4*atan(1)}
.param fdrive={atan(pi*frf*step)/(pi*step)}
.csparam tstep={step}

* antenna
VRF source 0 sin(0 {va} {fdrive})
RA source antenna {ra}
XL antenna rf inductor

* rf pad, TopMetal2 only
XPAD rf 0 cparasitic c=10f

xlesrec rf vstore vload pg 0 lesrec

* storage and tag load
CSTORE vstore 0 2p
RLOAD vload 0 10Meg
CLOAD vload 0 0.1p

* reference current, read through a unit mirror device
VMETER vstore meter 0
XMIRROR meter xlesrec.nbias 0 0 sg13_hv_nmos w=1u l=5u

* closure flag, positive once vload is above 90 % of vstore
BCLOSED closed 0 v=v(vload)-0.9*v(vstore)
BHALF half 0 v=0.5*v(vstore)

* start in accumulate at 1.0 V
* The storage node, the multiplier chain, the comparator's regenerative loop and
* the switch start at their accumulate levels. The bias nodes only get a nodeset
* at their running levels at tt from a slow ramp to 1.0 V, so the reference still
* has to hold itself up. A nodeset on vref or ready as well makes the operating
* point fail at ss_cold.
.ic v(vstore)=1.0 v(vload)=0
.ic v(xlesrec.xmultiplier.node1)=0.075 v(xlesrec.xmultiplier.node2)=0.2 v(xlesrec.xmultiplier.node3)=0.275
.ic v(xlesrec.xmultiplier.node4)=0.4 v(xlesrec.xmultiplier.node5)=0.475 v(xlesrec.xmultiplier.node6)=0.6
.ic v(xlesrec.xmultiplier.node7)=0.675 v(xlesrec.xmultiplier.node8)=0.8 v(xlesrec.xmultiplier.node9)=0.875
* pg_init=1 starts the comparator in spend instead, for the opposite-state run.
.ic v(xlesrec.xcomparator.decide)={pg_init} v(xlesrec.xcomparator.pgb)={1-pg_init} v(pg)={pg_init}
.ic v(xlesrec.xswitch.gate)={1-pg_init}
* The divider taps start at their ratio, because its deep subthreshold diodes carry too
* little current for the operating point to find them at ss_cold.
.ic v(xlesrec.vsense)=0.667 v(xlesrec.xthreshold.lower)=0.333
.nodeset v(xlesrec.pbias)=0.367 v(xlesrec.nbias)=0.520

* trapezoidal, as in the held bench
.options method=trap

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xlesrec.xcomparator.decide xlesrec.xcomparator.pgb pg xlesrec.ready xlesrec.xthreshold.starved xlesrec.xswitch.gate
+ xlesrec.pbias xlesrec.nbias xlesrec.vref xlesrec.xreference.gate xlesrec.xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) v(vload) v(pg) v(closed) v(half) i(vmeter)
stop when v(closed) > 0
* The run ends at 10.5 us without closure, since the limit is 10 us.
tran $&tstep 10.5u 0 $&tstep

let pg_at = -1
let iref_at = -1
let vstore_at = -1
let close_at = -1
let peak_at = -1

* The meter current reads zero at the .ic point itself, so it is taken 20 ps later.
meas tran pg_at find v(pg) at=0
meas tran iref_at find i(vmeter) at=20p
meas tran vstore_at find v(vstore) at=0
meas tran peak_at max v(vstore)

* closure crossing, looked for only when the run stopped on it
let closed_end = v(closed)[length(v(closed)) - 1]
if closed_end > 0
  meas tran close_at when v(closed)=0 rise=1
end

if pg_at > -1
  echo "pg_start_v = $&pg_at"
end
if iref_at > -1
  let iref = 1e9 * iref_at
  echo "iref_start_na = $&iref"
end
if peak_at > -1
  echo "vstore_peak_v = $&peak_at"
end

* storage level at the pg edge, and the mean storage slope up to it
* On this fast ramp the edge comes after the comparator's decision delay, so the
* level lies above the slow rising threshold by about the slope times that delay.
* The slope is the mean from 1.05 V, the bottom of the threshold window, to the
* edge, because the comparator's own switching current bends vstore over just
* before the edge.
let pg_edge_at = -1
let window_at = -1
let pg_excess = vecmax(v(pg) - v(half))
if pg_at > -1 and pg_at < 0.5 * vstore_at and pg_excess > 0 and peak_at > 1.05
  meas tran pg_edge_at when v(pg)=v(half) rise=1
  meas tran window_at when v(vstore)=1.05 rise=1
end
if pg_edge_at > 0 and window_at > 0 and pg_edge_at > window_at
  meas tran vstore_edge find v(vstore) at=$&pg_edge_at
  let ramp = 1e-6 * (vstore_edge - 1.05) / (pg_edge_at - window_at)
  echo "vstore_at_pg_v = $&vstore_edge"
  echo "ramp_to_pg_v_us = $&ramp"
end

* closure time, only from a start in accumulate with the reference running
if pg_at > -1 and pg_at < 0.5 * vstore_at and iref_at > 1e-9 and close_at > 0
  let t_close = 1e6 * close_at
  echo "t_close_us = $&t_close"
end
.endc
.end
