power-good thresholds of the detector on a slow storage triangle
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice

* slope through the threshold window 1.0 to 1.5 V, in mV/us
.param slope=0.03
.param t_window={500/slope}

* The foot holds 0.8 V for ten time constants of the store, so that a falling
* threshold down to 0.8 V is read and not cut off by the end of the run.
.param thold=10u
.csparam t_stop={430u+2*t_window*1u+thold}

* largest step away from the edges
.param tmax=20u
.csparam t_max={tmax}

* storage triangle
* The supply rises to 0.8 V and then takes 200 us to reach 1.0 V, so the bias has
* settled before the window. Inside the window the slope is low enough that
* the detector delay adds under 5 mV to the hysteresis.
VSUPPLY supply 0 pwl(0 0 10u 0.8 210u 1.0 {210u+t_window*1u} 1.5 {310u+t_window*1u} 2.5
+ {410u+t_window*1u} 1.5 {410u+2*t_window*1u} 1.0 {430u+2*t_window*1u} 0.8)
RSUPPLY supply vstore 1k

* storage capacitor
* Behind 1 kOhm, 1 nF follows every segment of the triangle within 1 us, and it
* is ten thousand times the tag's 0.1 pF, so the closing switch moves vstore by
* 0.01 %. The crossings are read on vstore itself.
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

* half of the storage level, for the crossings
BHALF half 0 v=0.5*v(vstore)

* falling half of the triangle, for the stop below
VFALLING falling 0 pwl(0 0 {310u+t_window*1u} 0 {311u+t_window*1u} 1)

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xcomparator.decide xcomparator.pgb pg ready xthreshold.starved xswitch.gate
+ pbias nbias vref xreference.gate xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) v(pg) v(half) v(falling)

* The run stops where pg first falls after the top of the triangle, since
* nothing after it is measured. A comparator without hysteresis oscillates
* below that point, and ngspice would stop there on a time step too small.
stop when v(falling) > 0.5 when v(pg) < v(half)
tran 1u $&t_stop 0 $&t_max

let vrise_at = 0
let vfall_at = 0

* crossings, looked for only where they exist
* The falling crossing is the first one after the top of the triangle.
let excess = v(pg) - v(half)
let excess_top = vecmax(excess)
let last = length(excess) - 1
if excess_top > 0
  meas tran vrise_at find v(vstore) when v(pg)=v(half) rise=1
  if excess[last] < 0
    meas tran t_top when v(falling)=0.5 rise=1
    meas tran vfall_at find v(vstore) when v(pg)=v(half) fall=1 td=$&t_top
  end
end

if vrise_at > 0.5
  echo "vrise_v = $&vrise_at"
end
if vfall_at > 0.5
  echo "vfall_v = $&vfall_at"
end
if vrise_at > 0.5 and vfall_at > 0.5
  let hyst = 1000 * (vrise_at - vfall_at)
  echo "hyst_mv = $&hyst"
end
.endc
.end
