.subckt switch vstore vload pg gnd

* pass device
* Rated for 10 uA with at most 50 mV from vstore to vload at vstore = 1.05 V,
* and at most 1 nA off-state leakage into a grounded vload at vstore = 2.5 V.
XMP_PASS vload gate vstore vstore sg13_hv_pmos w=10u l=0.45u

* gate driver
* The weak pull-down slows the gate edge, which limits the inrush into vload.
XMP_DRIVE gate pg vstore vstore sg13_hv_pmos w=1u l=0.45u
XMN_DRIVE gate pg gnd gnd sg13_hv_nmos w=0.5u l=2u

* pg hold capacitor
* Below about 0.6 V the comparator's output devices are off, so pg floats, and the
* driver gates couple it up with vstore. About 8 fF to gnd holds it well under 0.3 V
* on the 10 us storage ramp at ss_cold.
XC_PG pg gnd cap_cmim w=2.3u l=2.3u
.ends switch
