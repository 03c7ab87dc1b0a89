charge of the storage capacitor from 0 V to power-good, envelope and detector models

.param prf_dbm=-25
.param pa={1e-3*pwr(10, prf_dbm/10)}
.param cstore=10u

* fitted constants, Ck with the rf pad
.param ratio=0.95 drop=0.3 slope=1.4 ck=38f loss=0
.param rise=1.2 fall=1.1
.param draw0=0 draw1=0 draw2=0 draw3=0 draw4=0 draw5=0 draw6=0 draw7=0 draw8=0

* the inductor of circuits/inductor.spice
.param inductance=110.7n quality=40

NMULT vstore gnd multiplier
.model multiplier multiplier_envelope stages=10 ratio={ratio} drop={drop} slope={slope} ck={ck} loss={loss}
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
let half = v(vstore)/2
let charge = -1
meas tran charge when v(pg)=half rise=1
let last = v(vstore)[length(v(vstore)) - 1]
echo "vstore_end_v = $&last"
if charge > 0
  echo "charge_s = $&charge"
else
  meas tran stall max v(vstore)
  echo "stall_v = $&stall"
end
.endc

.end
