net current into the storage node after the detector's draw
.include ../circuits/multiplier.spice
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice
.include ../circuits/lesrec.spice
.include ../circuits/inductor.spice

.param prf_dbm=-25
.param vhold=1.2
.param pg_init=0
.param ra=50
.param frf=2.45g
.param pa={1e-3*pwr(10, prf_dbm/10)}
.param va={sqrt(8*ra*pa)}

* carrier on the integrator's grid, as in the held bench
.param step=10p
.param pi={4*atan(1)}
.param fdrive={atan(pi*frf*step)/(pi*step)}
.csparam tstep={step}
.csparam period={1/fdrive}

* antenna
VRF source 0 sin(0 {va} {fdrive})
RA source antenna {ra}
XL antenna rf inductor

* rf pad, TopMetal2 only
XPAD rf 0 cparasitic c=10f

XLESREC rf vstore vload pg 0 lesrec

* storage held
VHOLD vstore 0 {vhold}

* reference current, read through a unit mirror device on its own supply
VMETER meter 0 {vhold}
XMIRROR meter xlesrec.nbias 0 0 sg13_hv_nmos w=1u l=5u

* start in accumulate at the held level
* A ramp from 0 V leaves the multiplier chain pumping up for tens of microseconds at
* carrier time steps, so the chain starts near its ladder levels as in the held bench,
* the comparator's regenerative nodes start at accumulate as in the function bench, and
* the bias nodes only get a nodeset, so the reference still has to hold itself up.
* pg_init=1 starts the comparator in spend, for a held level above the rising threshold.
.ic v(xlesrec.xmultiplier.node1)={0.1*vhold-0.025} v(xlesrec.xmultiplier.node2)={0.2*vhold+0.003}
.ic v(xlesrec.xmultiplier.node3)={0.3*vhold-0.025} v(xlesrec.xmultiplier.node4)={0.4*vhold+0.003}
.ic v(xlesrec.xmultiplier.node5)={0.5*vhold-0.025} v(xlesrec.xmultiplier.node6)={0.6*vhold+0.003}
.ic v(xlesrec.xmultiplier.node7)={0.7*vhold-0.025} v(xlesrec.xmultiplier.node8)={0.8*vhold+0.003}
.ic v(xlesrec.xmultiplier.node9)={0.9*vhold-0.025}
.ic v(xlesrec.xcomparator.decide)={vhold*pg_init} v(xlesrec.xcomparator.pgb)={vhold*(1-pg_init)} v(pg)={vhold*pg_init}
.ic v(xlesrec.xswitch.gate)={vhold*(1-pg_init)} v(vload)={vhold*pg_init}
.nodeset v(xlesrec.pbias)={vhold-0.83} v(xlesrec.nbias)=0.52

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
save v(vstore) v(pg) v(xlesrec.vsense) v(xlesrec.vref) i(vhold) i(vmeter)
let tstop = 2000*period
let t1 = 1000*period
let t2 = 1500*period
let t3 = 2000*period

* A start in accumulate above the rising threshold drifts toward spend for longer than
* the run, so a run that ends with vsense above vref and pg still low is repeated once
* from spend, the state that a storage node arriving from below would be in.
let again = 1
let attempt = 0
while again > 0
  tran $&tstep $&tstop 0 $&tstep
  let again = 0
  let attempt = attempt + 1
  let meter = -i(vmeter)
  let overdrive = v(xlesrec.vsense) - v(xlesrec.vref)

  * A failed meas leaves these marks in place, and nothing is printed for them.
  let inet_early = -1e30
  let inet_late = -1e30
  let mirror_current = -1e30
  let pg_first = -1e30
  let pg_high = -1e30
  let level = -1e30
  let overdrive_end = -1e30
  let tend = time[length(time) - 1]
  if tend > t3 - 0.1*period
    meas tran inet_early avg i(vhold) from=$&t1 to=$&t2
    meas tran inet_late avg i(vhold) from=$&t2 to=$&t3
    meas tran mirror_current avg meter from=$&t2 to=$&t3
    meas tran pg_first find v(pg) at=0
    meas tran pg_high max v(pg) from=$&t2 to=$&t3
    let level = v(vstore)[length(time) - 1]
    let overdrive_end = overdrive[length(time) - 1]
  end
  if level > 0 and pg_first < 0.5*level and overdrive_end > 0 and attempt < 2
    alterparam pg_init=1
    reset
    let again = 1
  end
end

* two windows of 500 whole cycles, only while the reference runs and the chain has settled
if mirror_current > 1e-9 and inet_early > -1e29 and inet_late > -1e29
  let iref = 1e9 * mirror_current
  let inet = 1e9 * inet_late
  let drift = 1e9 * (inet_late - inet_early)
  let pg_level = pg_high
  echo "iref_na = $&iref"
  echo "pg_v = $&pg_level"
  echo "drift_na = $&drift"
  let tolerance = 0.5 + 0.02*abs(inet)
  if abs(drift) < tolerance
    echo "inet_na = $&inet"
  end
end
.endc
.end
