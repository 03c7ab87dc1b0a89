held output current of the multiplier model, envelope form, at 1.2 V

.param prf_dbm=-25
.param vhold=1.2
.param pa={1e-3*pwr(10, prf_dbm/10)}

* fitted constants, Ck with the rf pad
.param ratio=0.95 drop=0.3 slope=1.4 divider=1.1 ck=38f loss=0 capacitance=82f

* the inductor of circuits/inductor.spice
.param inductance=110.7n quality=40

NMULT vstore gnd multiplier
.model multiplier multiplier_envelope stages=10 ratio={ratio} drop={drop} slope={slope} divider={divider} ck={ck} loss={loss} capacitance={capacitance}
+ pa={pa} ra=50 l={inductance} q={quality}

VHOLD vstore gnd {vhold}

.control
op
let current = i(vhold)*1e9
echo "iout_na = $&current"
.endc

.end
