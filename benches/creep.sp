power-good during a slow storage creep from 0 to 1.1 V
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice

.param tcreep=40m
.csparam creep={tcreep}

* largest step away from the edges
.param tmax=20u
.csparam t_max={tmax}

* slow storage ramp
* An empty 10 uF store charged at -25 dBm passes 0.6 V at about 15 mV/s, far
* slower than any ramp here, so the deck ramps only as slowly as run time allows.
VSUPPLY supply 0 pwl(0 0 {tcreep} 1.1)
RSUPPLY supply vstore 1k

* storage capacitor
* Behind 1 kOhm, 1 nF follows the 40 ms creep within 1 us.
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

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xcomparator.decide xcomparator.pgb pg ready xthreshold.starved xswitch.gate
+ pbias nbias vref xreference.gate xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) v(pg) v(ready)
tran 1u $&creep 0 $&t_max

* pg while the storage node is below 0.9 V
let t_at_0v9 = -1
meas tran t_at_0v9 when v(vstore)=0.9 rise=1
if t_at_0v9 > 0
  let pg_peak = -1
  let ready_level = -1
  meas tran pg_peak max v(pg) from=0 to=$&t_at_0v9
  meas tran ready_level find v(ready) at=$&t_at_0v9
  if pg_peak > -1
    echo "pg_max_v = $&pg_peak"
  end
  if ready_level > -1
    echo "ready_v_at_0v9 = $&ready_level"
  end
end
.endc
.end
