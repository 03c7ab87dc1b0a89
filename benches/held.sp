held output current of the multiplier at 1.2 V

.include ../circuits/multiplier.spice
.include ../circuits/inductor.spice

.param prf_dbm=-25
.param vhold=1.2
.param ra=50
.param frf=2.45g
.param level={prf_dbm}
.param pa={1e-3*pwr(10, level/10)}
.param va={sqrt(8*ra*pa)}

* carrier on the integrator's grid
* Trapezoidal integration at a fixed step h answers a carrier at f as the circuit would
* at tan(pi f h)/(pi h), which is 0.2 % high at 10 ps and detunes the match. The source is
* set to the frequency that maps onto frf, and every window counts its cycles.
.param step=10p
.param pi={4*atan(1)}
.param fdrive={atan(pi*frf*step)/(pi*step)}
.csparam tstep={step}
.csparam period={1/fdrive}
.csparam amplitude={va}

* settling windows
* A run has settled when each of its last two changes from window to window of 1000 cycles is
* at most 0.2 % of the current, and the tail that they leave, if it falls geometrically, is at
* most 1 %. At ss_cold the tail falls by about a tenth a window, so a change of 0.2 % alone
* would leave 2 %. A multiplier that only leaks, under 1 nA, has settled once its last two
* changes are each at most 0.2 % of 1 nA, because its slow tail of picoamps tells nothing.
.param window_cycles=1000
.param windows_max=40
.param settle_share=0.002
.param settle_tail=0.01
.param settle_leak=1e-9
.csparam cycles={window_cycles}
.csparam windows={windows_max}
.csparam share={settle_share}
.csparam tail_share={settle_tail}
.csparam leak={settle_leak}

* antenna
VRF source gnd sin(0 {va} {fdrive})
RA source antenna {ra}
XL antenna rf inductor

* rf pad, TopMetal2 only
XPAD rf gnd cparasitic c=10f

XMULT rf vstore gnd multiplier

* storage held
VHOLD vstore gnd {vhold}

* output charge in nC, integrated by the simulator
* The held current carries microamps at the carrier around nanoamps on average, and a window
* whose ends pass through text with six digits misses a part of a step, which reads as tens
* of picoamps, and hundreds past 10 us. So each window is read from this integral at two
* crossings of the source of the same phase, where the carrier's part of the charge is the same.
BCHARGE gnd charge I={i(vhold)}
CCHARGE charge gnd 1n
RCHARGE charge gnd 1e12

* Nodes start near their settled levels at tt, k vhold / 10 with the coupled nodes 28 mV lower
* because their diodes keep the n-well on the source. Every held figure is read from this start.
.ic v(xmult.node1)={0.1*vhold-0.025} v(xmult.node2)={0.2*vhold+0.003} v(xmult.node3)={0.3*vhold-0.025}
.ic v(xmult.node4)={0.4*vhold+0.003} v(xmult.node5)={0.5*vhold-0.025} v(xmult.node6)={0.6*vhold+0.003}
.ic v(xmult.node7)={0.7*vhold-0.025} v(xmult.node8)={0.8*vhold+0.003} v(xmult.node9)={0.9*vhold-0.025}
.ic v(charge)=0

.options method=trap

.control
save v(rf) i(vrf) v(source) v(charge)

* Each window runs from a rising crossing of half the source amplitude to the one a window
* of whole cycles later, and the run pauses half a cycle after it.
let window = cycles*period
let tstop = (windows + 1)*window
let level = 0.5*amplitude
let tnext = window + 0.5*period
let count = 0
let settled = 0
let complete = 1
let previous = -1e30
let drift = 1e30
let drift_before = 1e30
let iout_window = -1e30
stop when time > $&tnext
tran $&tstep $&tstop 0 $&tstep

while settled = 0

  * A run that stopped short of the window is not measured. The pause time passes through
  * text with six digits, up to 50 ps early past 10 us, and the window's last crossing lies
  * 0.42 cycles before it.
  let tend = time[length(time) - 1]
  if tend < tnext - 0.25*period
    let complete = 0
    echo "run stopped at $&tend s, short of the window's end"
    break
  end

  * current over the window
  let count = count + 1
  let first = (count - 1)*cycles + 1
  let last = count*cycles + 1
  let tfrom = -1e30
  let tto = -1e30
  let qfrom = -1e30
  let qto = -1e30
  meas tran tfrom when v(source)=$&level rise=$&first
  meas tran tto when v(source)=$&level rise=$&last
  meas tran qfrom find v(charge) when v(source)=$&level rise=$&first
  meas tran qto find v(charge) when v(source)=$&level rise=$&last
  if tfrom < 0 or tto < 0 or qfrom < -1e29 or qto < -1e29
    let complete = 0
    echo "no crossing of the source at the ends of window $&count"
    break
  end
  let iout_window = 1e-9*(qto - qfrom)/(tto - tfrom)
  let window_na = 1e9*iout_window
  echo "window_na = $&window_na"
  let drift_before = drift
  let drift = iout_window - previous
  let previous = iout_window

  * The first window holds the start, so it is never one of the three.
  * A change as large as the one before leaves a tail with no end, and one of the other sign
  * leaves none past itself.
  let tolerance = share*abs(iout_window)
  let tail_tolerance = tail_share*abs(iout_window)
  let tail = 1e30
  if count >= 4
    let tail = abs(drift)
    if drift*drift_before > 0
      let tail = 1e30
      if abs(drift) < abs(drift_before)
        let ratio = drift/drift_before
        let tail = abs(drift)*ratio/(1 - ratio)
      end
    end
  end
  if abs(drift) <= tolerance and abs(drift_before) <= tolerance and tail <= tail_tolerance
    let settled = 1
  end
  if abs(iout_window) <= leak and abs(drift) <= share*leak and abs(drift_before) <= share*leak and count >= 4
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

* rf fundamental from whole-cycle averages over the last window
let iin = -i(vrf)
let dvdt = deriv(v(rf))
let power = v(rf)*iin
let square = v(rf)*v(rf)
let charge = iin*dvdt
let slope = dvdt*dvdt

* A failed meas leaves these marks in place, and nothing is printed for them.
let power_mean = -1e30
let square_mean = -1e30
let charge_mean = -1e30
let slope_mean = -1e30
if complete = 1 and count >= 4
  meas tran power_mean avg power from=$&tfrom to=$&tto
  meas tran square_mean avg square from=$&tfrom to=$&tto
  meas tran charge_mean avg charge from=$&tfrom to=$&tto
  meas tran slope_mean avg slope from=$&tfrom to=$&tto

  * The current carries its name only once the run has settled.
  let drift_na = drift*1e9
  let drift_before_na = drift_before*1e9
  let cycles_run = count*cycles
  echo "cycles_run = $&cycles_run"
  echo "drift_before_na = $&drift_before_na"
  echo "drift_na = $&drift_na"
  if tail < 1e29
    let tail_na = tail*1e9
    echo "tail_na = $&tail_na"
  end
  if settled = 1
    let iout = iout_window*1e9
    echo "iout_na = $&iout"
  end
end

* input resistance and capacitance at rf
if power_mean > 0 and square_mean > 0 and slope_mean > 0
  let rin = square_mean/power_mean/1e3
  let ck = charge_mean/slope_mean*1e15
  echo "rin_kohm = $&rin"
  echo "ck_ff = $&ck"
  let vin = sqrt(2*square_mean)
  echo "vin_v = $&vin"
end
.endc

.end
