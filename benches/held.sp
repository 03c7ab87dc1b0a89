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

* antenna
VRF source gnd sin(0 {va} {fdrive})
RA source antenna {ra}
XL antenna rf inductor

* rf pad, TopMetal2 only
XPAD rf gnd cparasitic c=10f

XMULT rf vstore gnd multiplier

* storage held
VHOLD vstore gnd {vhold}

* Nodes start near their settled levels at tt, k vhold / 10 with the coupled nodes 28 mV lower
* because their diodes keep the n-well on the source. The chain then settles in a few hundred cycles.
.ic v(xmult.node1)={0.1*vhold-0.025} v(xmult.node2)={0.2*vhold+0.003} v(xmult.node3)={0.3*vhold-0.025}
.ic v(xmult.node4)={0.4*vhold+0.003} v(xmult.node5)={0.5*vhold-0.025} v(xmult.node6)={0.6*vhold+0.003}
.ic v(xmult.node7)={0.7*vhold-0.025} v(xmult.node8)={0.8*vhold+0.003} v(xmult.node9)={0.9*vhold-0.025}

.options method=trap

.control
save v(rf) i(vrf) i(vhold)
let tstop = 3000*period

tran $&tstep $&tstop 0 $&tstep

* two windows of 1000 whole cycles
let t1 = 1000*period
let t2 = 2000*period
let t3 = 3000*period

* rf fundamental from whole-cycle averages
let iin = -i(vrf)
let dvdt = deriv(v(rf))
let power = v(rf)*iin
let square = v(rf)*v(rf)
let charge = iin*dvdt
let slope = dvdt*dvdt

* A failed meas leaves these marks in place, and nothing is printed for them.
let iout_early = -1e30
let iout_late = -1e30
let power_mean = -1e30
let square_mean = -1e30
let charge_mean = -1e30
let slope_mean = -1e30

* A run that stopped early is not measured, because meas reads a window past the end as zero.
* The stop time passes through text with six digits, so it is compared to a tenth of a cycle.
let tend = time[length(time) - 1]
if tend > t3 - 0.1*period
  meas tran iout_early avg i(vhold) from=$&t1 to=$&t2
  meas tran iout_late avg i(vhold) from=$&t2 to=$&t3
  meas tran power_mean avg power from=$&t2 to=$&t3
  meas tran square_mean avg square from=$&t2 to=$&t3
  meas tran charge_mean avg charge from=$&t2 to=$&t3
  meas tran slope_mean avg slope from=$&t2 to=$&t3
end

* output current once settled
if iout_early > -1e29 and iout_late > -1e29
  let drift = (iout_late - iout_early)*1e9
  echo "drift_na = $&drift"
  let iout = iout_late*1e9
  let tolerance = 0.5 + 0.02*abs(iout)
  if abs(drift) < tolerance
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
