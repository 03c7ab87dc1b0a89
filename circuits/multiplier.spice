.subckt multiplier rf vstore gnd

* diodes into coupled nodes
XD1 node1 node1 gnd gnd sg13_lv_pmos w=1u l=0.13u            ; n-well on the hold side, so no well loads rf
XD3 node3 node3 node2 node2 sg13_lv_pmos w=1u l=0.13u
XD5 node5 node5 node4 node4 sg13_lv_pmos w=1u l=0.13u
XD7 node7 node7 node6 node6 sg13_lv_pmos w=1u l=0.13u
XD9 node9 node9 node8 node8 sg13_lv_pmos w=1u l=0.13u

* diodes into hold nodes
XD2 node2 node2 node1 node2 sg13_lv_pmos w=1u l=0.13u        ; n-well on the gate lowers the drop by 55 mV
XD4 node4 node4 node3 node4 sg13_lv_pmos w=1u l=0.13u        ; w=1u is the best trade of drop against node capacitance
XD6 node6 node6 node5 node6 sg13_lv_pmos w=1u l=0.13u        ; |Vth| is flat in l, so l is minimum for the least gate load
XD8 node8 node8 node7 node8 sg13_lv_pmos w=1u l=0.13u
XD10 vstore vstore node9 vstore sg13_lv_pmos w=1u l=0.13u

* Clamps from hold node to hold node, n-well on the upper node. A storage ramp then divides over
* the hold column, each coupled node follows through its forward diode, and no lv diode sees more
* than one clamp drop and one diode drop. A pair of stages holds 0.24 V in normal operation, so
* the clamps stay off, and they load no coupled node.
XK2 gnd gnd node2 node2 sg13_hv_pmos w=1u l=5u                ; unit hv PMOS, leaks 19 pA at 0.24 V fast and hot
XK4 node2 node2 node4 node4 sg13_hv_pmos w=1u l=5u           ; and holds 0.9 V at 100 nA slow and cold
XK6 node4 node4 node6 node6 sg13_hv_pmos w=1u l=5u
XK8 node6 node6 node8 node8 sg13_hv_pmos w=1u l=5u
XK10 node8 node8 vstore vstore sg13_hv_pmos w=1u l=5u

* coupling capacitors, bottom plate on rf
XCC1 node1 rf cap_cmim w=7.25u l=7.25u                        ; 80 fF from the sizing script
XCC3 node3 rf cap_cmim w=7.25u l=7.25u
XCC5 node5 rf cap_cmim w=7.25u l=7.25u
XCC7 node7 rf cap_cmim w=7.25u l=7.25u
XCC9 node9 rf cap_cmim w=7.25u l=7.25u

* hold capacitors
XCL2 node2 gnd cap_cmim w=7.25u l=7.25u                       ; same cell as Cc, ripple under 1 mV
XCL4 node4 gnd cap_cmim w=7.25u l=7.25u
XCL6 node6 gnd cap_cmim w=7.25u l=7.25u
XCL8 node8 gnd cap_cmim w=7.25u l=7.25u
XCL10 vstore gnd cap_cmim w=7.25u l=7.25u

* shunt capacitor
XCM rf gnd cap_cmim w=1.14u l=1.14u                           ; smallest MIM, 2.1 fF from the sizing script

.ends multiplier
