.subckt threshold vstore gnd pbias nbias vsense vref ready
* vsense is half of vstore, so hysteresis on vstore is twice the comparator's input hysteresis.

* half of vstore
* Each device sits in its own well with bulk at source, so both see the same
* threshold and the tap stays at half of vstore at every corner.
XMP_UPPER vsense vsense vstore vstore sg13_hv_pmos w=2u l=20u
XMP_LOWER gnd gnd vsense vsense sg13_hv_pmos w=2u l=20u

* reference level
* The mirror is two series pairs of unit devices in parallel, as in the
* reference, and the diode is large, because both set the threshold directly.
XMP_REF1 ref1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_REF2 vref pbias ref1 vstore sg13_hv_pmos w=1u l=5u
XMP_REF3 ref2 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_REF4 vref pbias ref2 vstore sg13_hv_pmos w=1u l=5u
XR_PTAT vref diode gnd rhigh w=0.5u l=100u b=52
XMN_DIODE diode diode gnd gnd sg13_hv_nmos w=4u l=20u

* settled detector
* The sink sees the full PTAT drop on its gate and outruns the unit source only
* once that drop exceeds nVt ln 4, about a third of its settled value, so ready
* tracks an absolute current and not a ratio of two starved ones.
XMP_SENSE starved pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMN_SENSE starved vref gnd gnd sg13_hv_nmos w=1u l=20u

* ready driver
* ready has no pull-up except a quarter-unit mirrored source, so it stays low
* until the reference runs, and starved, fed four times harder, wins the race
* while the reference is still weak. The leakage of MN_BLEED holds ready low
* while nothing flows.
XMP_READY1 ready1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_READY2 ready2 pbias ready1 vstore sg13_hv_pmos w=1u l=5u
XMP_READY3 ready3 pbias ready2 vstore sg13_hv_pmos w=1u l=5u
XMP_READY4 ready pbias ready3 vstore sg13_hv_pmos w=1u l=5u
XMN_READY ready starved gnd gnd sg13_hv_nmos w=1u l=1u
XMN_BLEED ready gnd gnd gnd sg13_hv_nmos w=2u l=0.45u

* wire loads
XC_VSENSE vsense gnd cparasitic c=2f
XC_VREF vref gnd cparasitic c=2f
XC_DIODE diode gnd cparasitic c=1f
XC_STARVED starved gnd cparasitic c=1f
XC_READY ready gnd cparasitic c=2f
.ends threshold
