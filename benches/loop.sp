loop gain of the self-biased reference
.include ../circuits/reference.spice

* storage ramp from 0 V so the start-up brings the core up, then held
.param vhold=1.2
VSUPPLY supply 0 pwl(0 0 10u {vhold})
RSUPPLY supply vstore 1k

xreference vstore 0 pbias nbias reference

* reference current, read through a unit mirror device
VMETER vstore meter 0
XMIRROR meter nbias 0 0 sg13_hv_nmos w=1u l=5u

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while the reference starts (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore 0 0 0 0 0 0 pbias nbias 0 xreference.gate xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

* time points in each period
.param points=40
.csparam period_points={points}

* test currents, about 3 % of the reference current
* The first source starts one window before the second and keeps running, so the
* second window holds the sum of both responses.
IINJN 0 nbias sin(0 200p 1k 1m)
IINJP 0 pbias sin(0 200p 1k 4m)

.control
save v(nbias) v(pbias) i(vmeter)
let frequencies = vector(10)
let frequencies[0] = 1e3
let frequencies[1] = 1e4
let frequencies[2] = 3e4
let frequencies[3] = 1e5
let frequencies[4] = 1.5e5
let frequencies[5] = 2e5
let frequencies[6] = 3e5
let frequencies[7] = 5e5
let frequencies[8] = 1e6
let frequencies[9] = 2e6
let peak = -1000
let dead = 0
let running = -1
let index = 0

while index < 10
  let frequency = frequencies[index]
  let period = 1/frequency
  let settle = period * ceil(100e-6/period)
  let cycles = period * ceil(20e-6/period)
  if cycles < 2*period
    let cycles = 2*period
  end
  let t_first = period * ceil(300e-6/period)
  let t_second = t_first + settle + cycles
  let t_stop = t_second + settle + cycles
  let t_step = period/period_points
  alter @iinjn[sin] = [ 0 200p $&frequency $&t_first ]
  alter @iinjp[sin] = [ 0 200p $&frequency $&t_second ]
  tran $&t_step $&t_stop 0 $&t_step

  * reference current before the test currents start
  let t_check = t_first - 10e-6
  let mirror_current = -1
  meas tran mirror_current find i(vmeter) at=$&t_check
  if mirror_current < 1e-9
    let dead = 1
  end
  let running = mirror_current

  * phasors against sin(wt), first window then second window
  * The mean is taken out first, since the bias level would otherwise leak into
  * the sums through the interpolated time points.
  let w = 2*pi*frequency
  meas tran nbias_mean avg v(nbias) from=$&t_first to=$&t_stop
  meas tran pbias_mean avg v(pbias) from=$&t_first to=$&t_stop
  let nbias_by_cos = (v(nbias) - nbias_mean)*cos(w*time)
  let nbias_by_sin = (v(nbias) - nbias_mean)*sin(w*time)
  let pbias_by_cos = (v(pbias) - pbias_mean)*cos(w*time)
  let pbias_by_sin = (v(pbias) - pbias_mean)*sin(w*time)
  let first_from = t_first + settle
  let first_to = first_from + cycles
  let second_from = t_second + settle
  let second_to = second_from + cycles
  meas tran nbias_cos_first integ nbias_by_cos from=$&first_from to=$&first_to
  meas tran nbias_sin_first integ nbias_by_sin from=$&first_from to=$&first_to
  meas tran pbias_cos_first integ pbias_by_cos from=$&first_from to=$&first_to
  meas tran pbias_sin_first integ pbias_by_sin from=$&first_from to=$&first_to
  meas tran nbias_cos_second integ nbias_by_cos from=$&second_from to=$&second_to
  meas tran nbias_sin_second integ nbias_by_sin from=$&second_from to=$&second_to
  meas tran pbias_cos_second integ pbias_by_cos from=$&second_from to=$&second_to
  meas tran pbias_sin_second integ pbias_by_sin from=$&second_from to=$&second_to

  * loop gain Znp Zpn / (Znn Zpp), which equals the return ratio with the loop
  * opened at the gate of the output mirror device
  let znn = nbias_cos_first - j(nbias_sin_first)
  let zpn = pbias_cos_first - j(pbias_sin_first)
  let znp = (nbias_cos_second - nbias_cos_first) - j(nbias_sin_second - nbias_sin_first)
  let zpp = (pbias_cos_second - pbias_cos_first) - j(pbias_sin_second - pbias_sin_first)
  let loop_gain = znp*zpn/(znn*zpp)
  let this_db = db(loop_gain)
  if this_db > peak
    let peak = this_db
  end
  echo "loop gain at $&frequency Hz is $&this_db dB"
  destroy all
  let index = index + 1
end

* report, with the loop gain only while the reference runs
if running > -1
  let iref = 1e9 * running
  echo "iref_na = $&iref"
end
if dead = 0
  echo "peak_gain_db = $&peak"
end
.endc
.end
