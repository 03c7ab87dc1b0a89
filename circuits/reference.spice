.subckt reference vstore gnd pbias nbias

* pmos mirror
* Each side is two series pairs of unit devices in parallel, so it keeps the
* unit current density with four times the unit area for matching.
XMP_DIODE1 pdiode1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE2 pbias pbias pdiode1 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE3 pdiode2 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE4 pbias pbias pdiode2 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT1 pout1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_OUT2 nbias pbias pout1 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT3 pout2 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_OUT4 nbias pbias pout2 vstore sg13_hv_pmos w=1u l=5u

* nmos diode, same arrangement
XMN_DIODE1 ndiode1 nbias gnd gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE2 nbias nbias ndiode1 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE3 ndiode2 nbias gnd gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE4 nbias nbias ndiode2 gnd sg13_hv_nmos w=1u l=5u

* nmos pair, eight units against the diode
XMN_PAIR1 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR2 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR3 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR4 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR5 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR6 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR7 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR8 pbias nbias source gnd sg13_hv_nmos w=1u l=5u

* ptat resistor, about 8 MOhm
* Six identical units of five legs in series, as drawn, give 8.149 MOhm at the
* typical resistor corner.
XR_PTAT1 source ptat1 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT2 ptat1 ptat2 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT3 ptat2 ptat3 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT4 ptat3 ptat4 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT5 ptat4 ptat5 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT6 ptat5 gnd gnd rhigh w=0.5u l=83.32u b=4

* start-up
* While the core is dead, MP_SENSE is off and the leakage of MN_BLEED holds gate
* low, so the pull-up feeds kick and MN_KICK pulls pbias down. A running core
* pulls gate to vstore through MP_SENSE, which cuts the pull-up, so the start-up
* draws no current once running.
XMP_PULLUP1 pullup1 gnd vstore vstore sg13_hv_pmos w=0.5u l=10u
XMP_PULLUP2 pullup gnd pullup1 vstore sg13_hv_pmos w=0.5u l=10u
XMP_CUT kick gate pullup vstore sg13_hv_pmos w=0.5u l=1u
XMN_KICK pbias kick gnd gnd sg13_hv_nmos w=0.5u l=5u
XMN_CLEAR1 kick nbias gnd gnd sg13_hv_nmos w=1u l=5u
XMN_CLEAR2 kick nbias gnd gnd sg13_hv_nmos w=1u l=5u
XMP_SENSE gate pbias vstore vstore sg13_hv_pmos w=1u l=5u

* gate bleed
* An off device, about a hundred times leakier than MP_SENSE when both are off
* and a hundred times weaker than the mirrored current when the core runs.
XMN_BLEED gate gnd gnd gnd sg13_hv_nmos w=2u l=0.45u

.ends reference
