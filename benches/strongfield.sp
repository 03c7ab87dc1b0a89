open-circuit storage level and lv diode stress of the multiplier against input power

.include ../circuits/multiplier.spice
.include ../circuits/inductor.spice

.param prf_dbm=-25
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
.csparam period={1/fdrive}

* settling windows
.param window_cycles=1000
.param windows_max=20
.param settle_mv=0.5
.csparam cycles={window_cycles}
.csparam windows={windows_max}
.csparam settle={settle_mv}

* antenna
VRF source gnd sin(0 {va} {fdrive})
RA source antenna {ra}
XL antenna rf inductor

* rf pad, TopMetal2 only
XPAD rf gnd cparasitic c=10f

XMULT rf vstore gnd multiplier

* storage node open apart from a 1 GOhm leak
RLEAK vstore gnd 1g

* start from an estimate of the open-circuit level
* The estimate lies under the levels that tt runs of this bench reached (1.76 V still falling
* at -30 dBm, 2.59 V at -25 dBm, 3.05 V at -15 dBm, 3.13 V at -10 dBm, 3.20 V at -5 dBm), so
* a run from it climbs, and a run with start_offset=0.2 starts above the level and falls. The
* hold nodes share the start evenly, as they do settled, and each coupled node starts a
* little above the hold node below it, 0.2 V at -25 dBm and 0.1 V at -5 dBm.
.param start_offset=0
.param offset={start_offset}
.param vestimate={min(min(2.55 + 0.2*(prf_dbm + 25), 2.55 + 0.07*(prf_dbm + 25)), min(2.9 + 0.02*(prf_dbm + 20), 3.1 + 0.01*(prf_dbm + 10)))}
.param vstart={max(0.5, vestimate + offset)}
.param pair={vstart/5}
.param lift={max(0.1, min(0.2, 0.2 - 0.005*(prf_dbm + 25)))}
.ic v(xmult.node1)={lift} v(xmult.node2)={pair} v(xmult.node3)={pair + lift}
.ic v(xmult.node4)={2*pair} v(xmult.node5)={2*pair + lift} v(xmult.node6)={3*pair}
.ic v(xmult.node7)={3*pair + lift} v(xmult.node8)={4*pair} v(xmult.node9)={4*pair + lift}
.ic v(vstore)={vstart}
.csparam start={vstart}

.options method=trap

.control
save v(rf) v(vstore) v(xmult.node1) v(xmult.node2) v(xmult.node3) v(xmult.node4) v(xmult.node5)
+ v(xmult.node6) v(xmult.node7) v(xmult.node8) v(xmult.node9)

* The run pauses at the end of each window, and goes on only while vstore still moves.
let window = cycles*period
let tstop = (windows + 0.5)*window
let tnext = window
let count = 0
let settled = 0
let complete = 1
let previous = -1e30
let drift = 1e30
let ratio = 0
stop when time > $&tnext
tran $&tstep $&tstop 0 $&tstep

while settled = 0

  * The pause time passes through text with six digits, up to 50 ps early at 10 us, so each
  * window ends half a cycle before the run paused, and meas reads no point past the end.
  * A run that stopped short of the window is not measured.
  let tend = time[length(time) - 1]
  if tend < tnext - 0.5*period
    let complete = 0
    echo "run stopped at $&tend s, short of the window's end"
    break
  end

  * storage level over the window
  let count = count + 1
  let tto = tend - 0.5*period
  let tfrom = tto - window
  if tfrom < 0
    let tfrom = 0
  end
  meas tran vstore_mean avg v(vstore) from=$&tfrom to=$&tto
  let change = (vstore_mean - previous)*1e3
  let ratio = change/drift
  let drift = change
  let previous = vstore_mean
  * Three windows at least, so that a start near the level is not taken for settling.
  if abs(drift) < settle and count >= 3
    let settled = 1
  end

  * next window
  if settled = 0
    if count >= windows
      break
    end
    delete all
    let tnext = tnext + window
    stop when time > $&tnext
    resume
  end
end

if complete = 1 and count > 1

  * each diode from its source node to its gate and drain node, over the last window
  let across1 = abs(v(xmult.node1))
  let across2 = abs(v(xmult.node2) - v(xmult.node1))
  let across3 = abs(v(xmult.node3) - v(xmult.node2))
  let across4 = abs(v(xmult.node4) - v(xmult.node3))
  let across5 = abs(v(xmult.node5) - v(xmult.node4))
  let across6 = abs(v(xmult.node6) - v(xmult.node5))
  let across7 = abs(v(xmult.node7) - v(xmult.node6))
  let across8 = abs(v(xmult.node8) - v(xmult.node7))
  let across9 = abs(v(xmult.node9) - v(xmult.node8))
  let across10 = abs(v(vstore) - v(xmult.node9))
  let swing = abs(v(rf))
  meas tran peak1 max across1 from=$&tfrom to=$&tto
  meas tran peak2 max across2 from=$&tfrom to=$&tto
  meas tran peak3 max across3 from=$&tfrom to=$&tto
  meas tran peak4 max across4 from=$&tfrom to=$&tto
  meas tran peak5 max across5 from=$&tfrom to=$&tto
  meas tran peak6 max across6 from=$&tfrom to=$&tto
  meas tran peak7 max across7 from=$&tfrom to=$&tto
  meas tran peak8 max across8 from=$&tfrom to=$&tto
  meas tran peak9 max across9 from=$&tfrom to=$&tto
  meas tran peak10 max across10 from=$&tfrom to=$&tto

  * largest of the ten
  let peaks = vector(10)
  let peaks[0] = peak1
  let peaks[1] = peak2
  let peaks[2] = peak3
  let peaks[3] = peak4
  let peaks[4] = peak5
  let peaks[5] = peak6
  let peaks[6] = peak7
  let peaks[7] = peak8
  let peaks[8] = peak9
  let peaks[9] = peak10
  let worst = vecmax(peaks)
  let worst_diode = 0
  let index = 0
  while index < 10
    if peaks[index] = worst
      let worst_diode = index + 1
      break
    end
    let index = index + 1
  end
  meas tran rf_peak max swing from=$&tfrom to=$&tto

  * The figures carry their names only once vstore has settled.
  let windows_run = count
  echo "vstart_v = $&start"
  echo "windows_run = $&windows_run"
  echo "vstore_drift_mv = $&drift"
  echo "drift_ratio = $&ratio"

  * what a geometric approach would still add, which a slower tail can exceed
  if ratio > 0 and ratio < 1
    let remaining = drift*ratio/(1 - ratio)
    echo "vstore_remaining_mv = $&remaining"
  end
  echo "settled = $&settled"
  echo "vrf_peak_v = $&rf_peak"
  echo "worst_diode = $&worst_diode"
  if settled = 1
    echo "vstore_v = $&vstore_mean"
    echo "vdiode_max_v = $&worst"
  else
    echo "vstore_unsettled_v = $&vstore_mean"
    echo "vdiode_unsettled_v = $&worst"
  end
end
.endc

.end
