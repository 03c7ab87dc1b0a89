start-up of the reference alone on a storage ramp from 0 to 2.5 V
.include ../circuits/reference.spice

.param tramp=10u
.csparam ramp={tramp}

* largest step away from the start
.param tmax=1u
.csparam t_max={tmax}

* storage ramp, then held
VSUPPLY supply 0 pwl(0 0 {tramp} 2.5)
RSUPPLY supply vstore 1k

* storage capacitor
* Behind 1 kOhm, 1 nF follows the 10 us ramp within 1 us.
.param cstore=1n
CSTORE vstore 0 {cstore}

xreference vstore 0 pbias nbias reference

* gates of the next stages
* pbias drives nine hv PMOS units of w=1u l=5u in the threshold generator, and
* nbias the comparator's tail, one hv NMOS unit.
XPBIAS_LOAD vstore pbias vstore vstore sg13_hv_pmos w=9u l=5u
XNBIAS_LOAD 0 nbias 0 0 sg13_hv_nmos w=1u l=5u

* reference current, read through a unit mirror device
VMETER vstore meter 0
XMIRROR meter nbias 0 0 sg13_hv_nmos w=1u l=5u

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while the reference starts (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore 0 0 0 0 0 0 pbias nbias 0 xreference.gate xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) i(vmeter)
let t_read = ramp + 500u
let t_stop = ramp + 520u
tran 0.1u $&t_stop 0 $&t_max

* reference current 500 us after the ramp
let mirror_current = -1
meas tran mirror_current find i(vmeter) at=$&t_read
if mirror_current > -1
  let iref = 1e9 * mirror_current
  echo "iref_na = $&iref"
end
.endc
.end
