quiescent current of the detector at 1.2 V
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice

* storage ramp from 0 V, slow enough for the start-up, then held below the
* rising threshold of the typical corner
.param vhold=1.2

* largest step away from the edges
.param tmax=10u
.csparam t_max={tmax}
VSUPPLY supply 0 pwl(0 0 1m {vhold})
RSUPPLY supply vstore 1k

* pg start
* pg_init=1 starts pg high instead, for the opposite-state run, which must give
* the same figure.
.param pg_init=0
.ic v(pg)={vhold*pg_init}

* storage capacitor
* Behind 1 kOhm, 1 nF follows the 1 ms ramp within 1 us.
.param cstore=1n
CSTORE vstore 0 {cstore}

* one ammeter for each block supply
VREFERENCE vstore vstore_reference 0
VTHRESHOLD vstore vstore_threshold 0
VCOMPARATOR vstore vstore_comparator 0

* detector
xreference vstore_reference 0 pbias nbias reference
xthreshold vstore_threshold 0 pbias nbias vsense vref ready threshold
xcomparator vstore_comparator 0 nbias vsense vref ready pg comparator
xswitch vstore vload pg 0 switch

* tag load
RLOAD vload 0 10Meg
CLOAD vload 0 0.1p

* reference current, read through a unit mirror device
VMETER vstore meter 0
XMIRROR meter nbias 0 0 sg13_hv_nmos w=1u l=5u

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xcomparator.decide xcomparator.pgb pg ready xthreshold.starved xswitch.gate
+ pbias nbias vref xreference.gate xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save i(vreference) i(vthreshold) i(vcomparator) i(vmeter) v(pg)
tran 1u 3m 0 $&t_max

* averages over the last 100 us
let reference_current = -1
let threshold_current = -1
let comparator_current = -1
let mirror_current = -1
let pg_late = -1
meas tran reference_current avg i(vreference) from=2.9m to=3m
meas tran threshold_current avg i(vthreshold) from=2.9m to=3m
meas tran comparator_current avg i(vcomparator) from=2.9m to=3m
meas tran mirror_current avg i(vmeter) from=2.9m to=3m
meas tran pg_late max v(pg) from=2.9m to=3m

* report, with the block currents only while the reference runs
if mirror_current > -1
  let iref = 1e9 * mirror_current
  echo "iref_na = $&iref"
end
if pg_late > -1
  echo "pg_v = $&pg_late"
end
if mirror_current > 1e-9
  let total = 1e9 * (reference_current + threshold_current + comparator_current)
  let reference_share = 1e9 * reference_current
  let threshold_share = 1e9 * threshold_current
  let comparator_share = 1e9 * comparator_current
  echo "iq_na = $&total"
  echo "iq_reference_na = $&reference_share"
  echo "iq_threshold_na = $&threshold_share"
  echo "iq_comparator_na = $&comparator_share"
end
.endc
.end
