start-up of the detector on a storage ramp from 0 to 2.5 V
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice

.param tramp=10u
.csparam ramp={tramp}

* largest step away from the edges
.param tmax=1u
.csparam t_max={tmax}

* storage ramp, then held
VSUPPLY supply 0 pwl(0 0 {tramp} 2.5)
RSUPPLY supply vstore 1k

* storage capacitor
* Behind 1 kOhm, 1 nF follows the 10 us ramp within 1 us.
.param cstore=1n
CSTORE vstore 0 {cstore}

* detector
xreference vstore 0 pbias nbias reference
xthreshold vstore 0 pbias nbias vsense vref ready threshold
xcomparator vstore 0 nbias vsense vref ready pg comparator
xswitch vstore vload pg 0 switch

* tag load
RLOAD vload 0 10Meg
CLOAD vload 0 0.1p

* reference current, read through a unit mirror device
VMETER vstore meter 0
XMIRROR meter nbias 0 0 sg13_hv_nmos w=1u l=5u

BHALF half 0 v=0.5*v(vstore)

* settled reference, for the current that a started reference carries
* A second reference sits at 2.5 V from the start with its bias nodes at their
* running levels, so its current is the settled one at this corner.
VSETTLED settled_store 0 2.5
xsettled settled_store 0 settled_pbias settled_nbias reference
VSETTLED_METER settled_store settled_meter 0
XSETTLED_MIRROR settled_meter settled_nbias 0 0 sg13_hv_nmos w=1u l=5u
.ic v(settled_pbias)=1.87 v(settled_nbias)=0.52

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xcomparator.decide xcomparator.pgb pg ready xthreshold.starved xswitch.gate
+ pbias nbias vref xreference.gate xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) v(pg) v(ready) v(half) i(vmeter) i(vsettled_meter)
let t_read = ramp + 500u
let t_stop = ramp + 520u
tran 0.1u $&t_stop 0 $&t_max

* pg while the storage node is below 0.9 V
let t_at_0v9 = -1
meas tran t_at_0v9 when v(vstore)=0.9 rise=1
if t_at_0v9 > 0
  let pg_peak = -1
  meas tran pg_peak max v(pg) from=0 to=$&t_at_0v9
  if pg_peak > -1
    echo "pg_max_v = $&pg_peak"
  end
end

* reference current 500 us after the ramp
let mirror_current = -1
meas tran mirror_current find i(vmeter) at=$&t_read
if mirror_current > -1
  let iref = 1e9 * mirror_current
  echo "iref_na = $&iref"
end

* share of the settled current at the same time
let settled_current = -1
meas tran settled_current find i(vsettled_meter) at=$&t_read
if mirror_current > -1 and settled_current > 1e-10
  let iref_settled = 1e9 * settled_current
  let iref_share = mirror_current / settled_current
  echo "iref_settled_na = $&iref_settled"
  echo "iref_share = $&iref_share"
end

* ready delay from vstore = 1.0 V, negative when ready came first
let t_at_1v0 = -1
let t_ready = -1
meas tran t_at_1v0 when v(vstore)=1.0 rise=1
meas tran t_ready when v(ready)=v(half) rise=last
if t_at_1v0 > 0 and t_ready > 0
  let delay = 1e6 * (t_ready - t_at_1v0)
  echo "t_ready_us = $&delay"
end
.endc
.end
