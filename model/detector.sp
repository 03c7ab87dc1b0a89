detector supply current and power-good thresholds for the model fit
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice

* storage steps of 0.2 V to 1.0 V, each held 450 us, then 0.1 V/ms up to 1.6 V and down to 0.9 V
VSUPPLY supply 0 pwl(0 0 50u 0.2 0.5m 0.2 0.55m 0.4 1m 0.4 1.05m 0.6 1.5m 0.6 1.55m 0.8 2m 0.8
+ 2.05m 1.0 2.5m 1.0 8.5m 1.6 9m 1.6 16m 0.9)
RSUPPLY supply vstore 1k
* Behind 1 kOhm, 1 nF follows the steps within 5 us.
CSTORE vstore 0 1n
.ic v(pg)=0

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

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xcomparator.decide xcomparator.pgb pg ready xthreshold.starved xswitch.gate
+ pbias nbias vref xreference.gate xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) v(pg) i(vreference) i(vthreshold) i(vcomparator)
tran 1u 16m 0 10u
let draw = i(vreference) + i(vthreshold) + i(vcomparator)
let half = v(vstore)/2

* supply current on the flat steps and on the slow ramp
let draw1 = -1
let draw2 = -1
let draw3 = -1
let draw4 = -1
let draw5 = -1
let draw6 = -1
let draw7 = -1
let draw8 = -1
meas tran draw1 avg draw from=0.3m to=0.5m
meas tran draw2 avg draw from=0.8m to=1m
meas tran draw3 avg draw from=1.3m to=1.5m
meas tran draw4 avg draw from=1.8m to=2m
meas tran draw5 avg draw from=2.3m to=2.5m
meas tran draw6 avg draw from=4.3m to=4.7m
meas tran draw7 avg draw from=6.3m to=6.7m
meas tran draw8 avg draw from=8.8m to=9m

* A failed meas leaves its mark of -1 A, which the fit refuses.
let value = draw1*1e9
echo "draw1_na = $&value"
let value = draw2*1e9
echo "draw2_na = $&value"
let value = draw3*1e9
echo "draw3_na = $&value"
let value = draw4*1e9
echo "draw4_na = $&value"
let value = draw5*1e9
echo "draw5_na = $&value"
let value = draw6*1e9
echo "draw6_na = $&value"
let value = draw7*1e9
echo "draw7_na = $&value"
let value = draw8*1e9
echo "draw8_na = $&value"

* thresholds where pg crosses half of vstore
let rise_time = -1
let fall_time = -1
meas tran rise_time when v(pg)=half rise=1
meas tran fall_time when v(pg)=half fall=1 from=9m
if rise_time > 0
  meas tran rise_level find v(vstore) at=rise_time
  echo "rise_v = $&rise_level"
end
if fall_time > 0
  meas tran fall_level find v(vstore) at=fall_time
  echo "fall_v = $&fall_level"
end
.endc
.end
