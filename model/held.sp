held output current of the multiplier model, rf form, at 1.2 V
.include ../circuits/inductor.spice

.param prf_dbm=-25
.param vhold=1.2
.param ra=50
.param frf=2.45g
.param pa={1e-3*pwr(10, prf_dbm/10)}
.param va={sqrt(8*ra*pa)}

* fitted constants, Ck with the rf pad
.param ratio=0.95 drop=0.3 slope=1.4 divider=1.1 ck=38f loss=0 capacitance=82f

* carrier pre-warped to the trapezoidal step, as in the transistor bench
.param step=10p
.param pi={4*atan(1)}
.param fdrive={atan(pi*frf*step)/(pi*step)}
.csparam tstep={step}
.csparam period={1/fdrive}

* antenna
VRF source gnd sin(0 {va} {fdrive})
RA source antenna {ra}
XL antenna rf inductor

NMULT rf vstore gnd multiplier
.model multiplier multiplier_rf stages=10 ratio={ratio} drop={drop} slope={slope} divider={divider} ck={ck} loss={loss} capacitance={capacitance}

VHOLD vstore gnd {vhold}

.options method=trap

.control
save i(vhold)
let tstop = 2000*period
tran $&tstep $&tstop 0 $&tstep
let t1 = 1000*period
let t2 = 2000*period
let iout = -1e30
meas tran iout avg i(vhold) from=$&t1 to=$&t2
if iout > -1e29
  let current = iout*1e9
  echo "iout_na = $&current"
end
.endc

.end
