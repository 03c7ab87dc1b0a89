charge of the storage capacitor from 0 V to power-good, envelope and detector models

.param prf_dbm=-25
.param pa={1e-3*pwr(10, prf_dbm/10)}
.param cstore=10u

* fitted constants, Ck with the rf pad
.param ratio=0.95 drop=0.3 slope=1.4 divider=1.1 ck=38f loss=0 capacitance=82f
.param rise=1.2 fall=1.1
.param draw0=0 draw1=0 draw2=0 draw3=0 draw4=0 draw5=0 draw6=0 draw7=0 draw8=0

* the inductor of circuits/inductor.spice
.param inductance=110.7n quality=40

NMULT vstore gnd multiplier
.model multiplier multiplier_envelope stages=10 ratio={ratio} drop={drop} slope={slope} divider={divider} ck={ck} loss={loss} capacitance={capacitance}
+ pa={pa} ra=50 l={inductance} q={quality}

NDETECTOR vstore pg gnd detector
.model detector detector rise={rise} fall={fall}
+ draw0={draw0} draw1={draw1} draw2={draw2} draw3={draw3} draw4={draw4}
+ draw5={draw5} draw6={draw6} draw7={draw7} draw8={draw8}

CSTORE vstore gnd {cstore}
.ic v(vstore)=0

.control
save v(vstore) v(pg)
tran 10m 600 0 1

* A stalled node has no crossing, and a meas that finds none is an ngspice error, so each
* crossing is measured only when the run reaches it.
let ratio = v(pg)/(v(vstore) + 1e-6)
meas tran ratio_peak max ratio
meas tran vstore_peak max v(vstore)
let last = v(vstore)[length(v(vstore)) - 1]
echo "vstore_end_v = $&last"
if ratio_peak > 0.5
  meas tran charge when ratio=0.5 rise=1
  echo "charge_s = $&charge"
else
  echo "stall_v = $&vstore_peak"
end

* the charge curve, as times at 0.1 V steps
set suffix = mv_s
let level = 1
while level <= 16
  let volts = level/10
  if vstore_peak > volts
    meas tran reach when v(vstore)=$&volts rise=1
    let millivolts = level*100
    echo "reach_$&millivolts$suffix = $&reach"
  end
  let level = level + 1
end
.endc

.end
