.subckt switch vstore vload pg gnd

* pass device
* Rated for 10 uA with at most 50 mV from vstore to vload at vstore = 1.05 V,
* and at most 1 nA off-state leakage into a grounded vload at vstore = 2.5 V.
XMP_PASS vload gate vstore vstore sg13_hv_pmos w=10u l=0.45u

* gate driver
* The weak pull-down slows the gate edge, which limits the inrush into vload.
XMP_DRIVE gate pg vstore vstore sg13_hv_pmos w=1u l=0.45u
XMN_DRIVE gate pg gnd gnd sg13_hv_nmos w=0.5u l=2u

* wire loads
XC_GATE gate gnd cparasitic c=2f
XC_VLOAD vload gnd cparasitic c=5f
.ends switch
