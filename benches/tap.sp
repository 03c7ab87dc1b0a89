divider tap against its share of the storage level on a storage ramp
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice

* ramp from vstart to vend in tramp, after 1 ms of settling at vstart
.param vstart=1.0
.param vend=1.5
.param tramp=1.67u
.csparam ramp_end={1m+tramp}

* largest step away from the edges
.param tmax=0.1u
.csparam t_max={tmax}

* storage ramp
* From vstart = 1.0 V the bias first settles for 1 ms. The default ramp is
* 0.3 V/us, the storage slope of the whole IP at -20 dBm into 2 pF.
VSUPPLY supply 0 pwl(0 0 200u {vstart} 1m {vstart} {1m+tramp} {vend} {2m+tramp} {vend})
RSUPPLY supply vstore 1k

* storage capacitor
* Behind 1 kOhm, 10 pF follows the fast ramp within 10 ns, 3 mV at 0.3 V/us, and
* the slow ramp within 25 uV. The error is read against vstore itself.
.param cstore=10p
CSTORE vstore 0 {cstore}

* detector
xreference vstore 0 pbias nbias reference
xthreshold vstore 0 pbias nbias vsense vref ready threshold
xcomparator vstore 0 nbias vsense vref ready pg comparator
xswitch vstore vload pg 0 switch

* tag load
RLOAD vload 0 10Meg
CLOAD vload 0 0.1p

* tap error referred to the storage node
* The tap is two thirds of vstore, so its error moves the threshold on vstore
* by one and a half times as much.
BERROR error 0 v=1.5*v(vsense)-v(vstore)
BHALF half 0 v=0.5*v(vstore)

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xcomparator.decide xcomparator.pgb pg ready xthreshold.starved xswitch.gate
+ pbias nbias vref xreference.gate xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) v(vsense) v(error) v(pg) v(half)
tran 0.1u $&ramp_end 0 $&t_max

* error from the bottom of the rising window until pg rises
* Once pg is high, the hysteresis units switch in and load the tap
* differently, and the tap no longer sets the rising threshold.
let t_low = -1
let t_high = -1
let t_pg = -1
meas tran t_low when v(vstore)=1.05 rise=last
meas tran t_high when v(vstore)=1.45 rise=last
meas tran t_pg when v(pg)=v(half) rise=last
if t_pg > t_low and t_pg < t_high
  let t_high = t_pg
end
if t_low > 0 and t_high > t_low
  meas tran error_top max v(error) from=$&t_low to=$&t_high
  meas tran error_bottom min v(error) from=$&t_low to=$&t_high
  let error_worst = error_top
  if abs(error_bottom) > abs(error_top)
    let error_worst = error_bottom
  end
  let error_mv = 1000 * error_worst
  echo "tap_error_mv = $&error_mv"
end

* worst error over the threshold window
* On the slow ramp both thresholds are decided between 1.0 and 1.45 V, so the
* whole window counts, pg edge included.
let t_bottom = -1
let t_top = -1
meas tran t_bottom when v(vstore)=1.0 rise=last
meas tran t_top when v(vstore)=1.45 rise=last
if t_bottom > 0 and t_top > t_bottom
  meas tran window_top max v(error) from=$&t_bottom to=$&t_top
  meas tran window_bottom min v(error) from=$&t_bottom to=$&t_top
  let window_worst = window_top
  if abs(window_bottom) > abs(window_top)
    let window_worst = window_bottom
  end
  let window_mv = 1000 * window_worst
  echo "tap_window_error_mv = $&window_mv"
end

* error at the end of the ramp
let error_end = -1
meas tran error_end find v(error) at=$&ramp_end
let error_end_mv = 1000 * error_end
echo "tap_end_error_mv = $&error_end_mv"
.endc
.end
