lv diode stress of the multiplier on a storage ramp from 0 to 2.5 V with rf off
.include ../circuits/lesrec.spice
.include ../circuits/multiplier.spice
.include ../circuits/reference.spice
.include ../circuits/threshold.spice
.include ../circuits/comparator.spice
.include ../circuits/switch.spice
.include ../circuits/inductor.spice

.param tramp=10u
.csparam ramp={tramp}
* largest step away from the edges
* With rf off nothing drives the tank, so the step follows the storage ramp.
.param step=0.1u
.csparam tstep={step}

* antenna present, no carrier
VRF source gnd 0
RA source antenna 50
XL antenna rf inductor

* rf pad, TopMetal2 only
XPAD rf gnd cparasitic c=10f

* storage ramp, then held
VSUPPLY supply gnd pwl(0 0 {tramp} 2.5)
RSUPPLY supply vstore 1k

XIP rf vstore vload pg gnd lesrec

* tag load
RLOAD vload gnd 10Meg
CLOAD vload gnd 0.1p

* time-step guard
* The kit's compiled PSP103 has no voltage limiting, so the step is bounded
* while pg or ready switches (benches/edge_guard.va).
.param tedge=1u
NGUARD vstore xip.xcomparator.decide xip.xcomparator.pgb pg xip.ready xip.xthreshold.starved xip.xswitch.gate
+ xip.pbias xip.nbias xip.vref xip.xreference.gate xip.xreference.kick edge_guard_model
.model edge_guard_model edge_guard tedge={tedge}

.control
save v(vstore) v(xip.xmultiplier.node1) v(xip.xmultiplier.node2) v(xip.xmultiplier.node3)
+ v(xip.xmultiplier.node4) v(xip.xmultiplier.node5) v(xip.xmultiplier.node6)
+ v(xip.xmultiplier.node7) v(xip.xmultiplier.node8) v(xip.xmultiplier.node9)
let t_stop = ramp + 1m
tran $&tstep $&t_stop 0 $&tstep

* A run that stopped early gives no figure.
let tend = time[length(time) - 1]
if tend > t_stop*0.9999

  * each diode from its source node to its gate and drain node
  let across1 = vecmax(abs(v(xip.xmultiplier.node1) - 0*time))
  let across2 = vecmax(abs(v(xip.xmultiplier.node2) - v(xip.xmultiplier.node1)))
  let across3 = vecmax(abs(v(xip.xmultiplier.node3) - v(xip.xmultiplier.node2)))
  let across4 = vecmax(abs(v(xip.xmultiplier.node4) - v(xip.xmultiplier.node3)))
  let across5 = vecmax(abs(v(xip.xmultiplier.node5) - v(xip.xmultiplier.node4)))
  let across6 = vecmax(abs(v(xip.xmultiplier.node6) - v(xip.xmultiplier.node5)))
  let across7 = vecmax(abs(v(xip.xmultiplier.node7) - v(xip.xmultiplier.node6)))
  let across8 = vecmax(abs(v(xip.xmultiplier.node8) - v(xip.xmultiplier.node7)))
  let across9 = vecmax(abs(v(xip.xmultiplier.node9) - v(xip.xmultiplier.node8)))
  let across10 = vecmax(abs(v(vstore) - v(xip.xmultiplier.node9)))
  let worst = across1
  if across2 > worst
    let worst = across2
  end
  if across3 > worst
    let worst = across3
  end
  if across4 > worst
    let worst = across4
  end
  if across5 > worst
    let worst = across5
  end
  if across6 > worst
    let worst = across6
  end
  if across7 > worst
    let worst = across7
  end
  if across8 > worst
    let worst = across8
  end
  if across9 > worst
    let worst = across9
  end
  if across10 > worst
    let worst = across10
  end
  echo "vdiode_max_v = $&worst"
end
.endc

.end
