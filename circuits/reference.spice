.subckt reference vstore gnd pbias nbias

* pmos mirror
* Each side is four series stacks of four unit devices in parallel, the unit's
* W/L at sixteen units of area. The threshold generator's mirror is the same
* arrangement of the same unit, so the copied current holds by construction.
XMP_DIODE1 pdiode1_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE2 pdiode1_2 pbias pdiode1_1 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE3 pdiode1_3 pbias pdiode1_2 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE4 pbias pbias pdiode1_3 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE5 pdiode2_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE6 pdiode2_2 pbias pdiode2_1 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE7 pdiode2_3 pbias pdiode2_2 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE8 pbias pbias pdiode2_3 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE9 pdiode3_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE10 pdiode3_2 pbias pdiode3_1 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE11 pdiode3_3 pbias pdiode3_2 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE12 pbias pbias pdiode3_3 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE13 pdiode4_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE14 pdiode4_2 pbias pdiode4_1 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE15 pdiode4_3 pbias pdiode4_2 vstore sg13_hv_pmos w=1u l=5u
XMP_DIODE16 pbias pbias pdiode4_3 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT1 pout1_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_OUT2 pout1_2 pbias pout1_1 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT3 pout1_3 pbias pout1_2 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT4 nbias pbias pout1_3 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT5 pout2_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_OUT6 pout2_2 pbias pout2_1 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT7 pout2_3 pbias pout2_2 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT8 nbias pbias pout2_3 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT9 pout3_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_OUT10 pout3_2 pbias pout3_1 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT11 pout3_3 pbias pout3_2 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT12 nbias pbias pout3_3 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT13 pout4_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_OUT14 pout4_2 pbias pout4_1 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT15 pout4_3 pbias pout4_2 vstore sg13_hv_pmos w=1u l=5u
XMP_OUT16 nbias pbias pout4_3 vstore sg13_hv_pmos w=1u l=5u

* nmos diode
* Four series stacks of four units in parallel, the unit's W/L at sixteen units
* of area, because its offset against the pair sets the PTAT current.
XMN_DIODE1 ndiode1_1 nbias gnd gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE2 ndiode1_2 nbias ndiode1_1 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE3 ndiode1_3 nbias ndiode1_2 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE4 nbias nbias ndiode1_3 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE5 ndiode2_1 nbias gnd gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE6 ndiode2_2 nbias ndiode2_1 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE7 ndiode2_3 nbias ndiode2_2 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE8 nbias nbias ndiode2_3 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE9 ndiode3_1 nbias gnd gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE10 ndiode3_2 nbias ndiode3_1 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE11 ndiode3_3 nbias ndiode3_2 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE12 nbias nbias ndiode3_3 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE13 ndiode4_1 nbias gnd gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE14 ndiode4_2 nbias ndiode4_1 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE15 ndiode4_3 nbias ndiode4_2 gnd sg13_hv_nmos w=1u l=5u
XMN_DIODE16 nbias nbias ndiode4_3 gnd sg13_hv_nmos w=1u l=5u

* nmos pair, sixteen units against the diode
* A ratio of sixteen gives a delta-Vgs a third larger than eight, so each
* device's offset is a smaller share of it.
XMN_PAIR1 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR2 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR3 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR4 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR5 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR6 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR7 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR8 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR9 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR10 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR11 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR12 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR13 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR14 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR15 pbias nbias source gnd sg13_hv_nmos w=1u l=5u
XMN_PAIR16 pbias nbias source gnd sg13_hv_nmos w=1u l=5u

* ptat resistor, about 10.9 MOhm
* Eight identical units of five legs in series, as drawn, give 10.87 MOhm at the
* typical resistor corner, four thirds of the six that served a ratio of eight.
XR_PTAT1 source ptat1 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT2 ptat1 ptat2 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT3 ptat2 ptat3 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT4 ptat3 ptat4 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT5 ptat4 ptat5 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT6 ptat5 ptat6 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT7 ptat6 ptat7 gnd rhigh w=0.5u l=83.32u b=4
XR_PTAT8 ptat7 gnd gnd rhigh w=0.5u l=83.32u b=4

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
