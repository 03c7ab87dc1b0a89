load switch drop at rated current and leakage when open
.include ../circuits/switch.spice

* closed, vstore just above the falling threshold
* The supply sits 10 mV high so that vstore is 1.05 V once the load draws 10 uA.
VSTORE_ON supply_on 0 pwl(0 0 1u 1.06)
RSTORE_ON supply_on vstore_on 1k
CSTORE_ON vstore_on 0 1n
VPG_ON drive_on 0 pwl(0 0 1u 1.05)
RPG_ON drive_on pg_on 1k
xclosed vstore_on vload_on pg_on 0 switch
ILOAD vload_on 0 pwl(0 0 2u 0 3u 10u)

* open, vstore at the top of its span and vload grounded through an ammeter
VSTORE_OFF supply_off 0 pwl(0 0 1u 2.5)
RSTORE_OFF supply_off vstore_off 1k
CSTORE_OFF vstore_off 0 1n
VPG_OFF drive_off 0 0
RPG_OFF drive_off pg_off 1k
xopen vstore_off vload_off pg_off 0 switch
VAMMETER vload_off 0 0

* open, a tag's decoupling holding vload 0.3 V above a sagging store
* The pass device's drain junction to its well at vstore is then forward biased.
VSTORE_BACK store_back 0 1.0
VPG_BACK pg_back 0 0
VLOAD_BACK supply_back 0 1.3
VBACK_METER supply_back vload_back 0
xback store_back vload_back pg_back 0 switch

.control
save v(vstore_on) v(vload_on) i(vammeter) i(vback_meter)
tran 10n 40u

let drop_at = -1
let leak_at = 1
let back_at = 1
let difference = v(vstore_on) - v(vload_on)
meas tran drop_at find difference at=39u
meas tran leak_at find i(vammeter) at=39u
meas tran back_at find i(vback_meter) at=39u

if drop_at > -0.5
  let drop = 1000 * drop_at
  echo "drop_mv = $&drop"
end
if leak_at < 0.5
  let leak = 1e9 * leak_at
  echo "leak_na = $&leak"
end
if back_at < 0.5
  let back = 1e9 * back_at
  echo "reverse_na = $&back"
end
.endc
.end
