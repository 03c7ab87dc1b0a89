.subckt threshold vstore gnd pbias nbias vsense vref ready
* vsense is two thirds of vstore, so hysteresis on vstore is one and a half
* times the comparator's input hysteresis.

* two thirds of vstore
* Three equal lv PMOS diodes, each in its own well with bulk at source, so the
* tap sits at exactly two thirds at every corner. Each sees at most 0.83 V at a
* 2.5 V store, and the lv threshold keeps the stack conducting down to 1.0 V,
* where a stack of hv diodes starves. A ratio above one half leaves
* vref room for a PTAT term large enough to cancel the diode's drift.
* Each diode is a series stack of four 10 um units, the longest that the kit's
* model covers, in one well, so it acts as one device of 40 um.
XMP_TOP1 top1 vsense vstore vstore sg13_lv_pmos w=0.15u l=10u      ; about 55 nA at 2.5 V, ff_hot
XMP_TOP2 top2 vsense top1 vstore sg13_lv_pmos w=0.15u l=10u
XMP_TOP3 top3 vsense top2 vstore sg13_lv_pmos w=0.15u l=10u
XMP_TOP4 vsense vsense top3 vstore sg13_lv_pmos w=0.15u l=10u
XMP_MIDDLE1 middle1 lower vsense vsense sg13_lv_pmos w=0.15u l=10u
XMP_MIDDLE2 middle2 lower middle1 vsense sg13_lv_pmos w=0.15u l=10u
XMP_MIDDLE3 middle3 lower middle2 vsense sg13_lv_pmos w=0.15u l=10u
XMP_MIDDLE4 lower lower middle3 vsense sg13_lv_pmos w=0.15u l=10u
XMP_BOTTOM1 bottom1 gnd lower lower sg13_lv_pmos w=0.15u l=10u
XMP_BOTTOM2 bottom2 gnd bottom1 lower sg13_lv_pmos w=0.15u l=10u
XMP_BOTTOM3 bottom3 gnd bottom2 lower sg13_lv_pmos w=0.15u l=10u
XMP_BOTTOM4 gnd gnd bottom3 lower sg13_lv_pmos w=0.15u l=10u

* divider compensation
* Each element carries a MIM, so a fast ramp divides like the DC stack. The
* tap also holds the comparator input and a well, and the lower node a well,
* so each capacitor above a node is larger by twice the tap's or once the lower
* node's own load, which keeps both at their DC ratio.
XC_TOP vsense vstore cap_cmim w=12.4u l=12.4u                      ; 233 fF, set on the tap bench at all corners
XC_MIDDLE lower vsense cap_cmim w=5.7u l=5.7u                      ; 50 fF, the bottom one plus a well
XC_BOTTOM lower gnd cap_cmim w=5u l=5u                             ; 38 fF

* reference level
* The reference's mirror arrangement, four series stacks of four units in
* parallel, so the copy of its current holds by construction.
XMP_REF1 ref1_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_REF2 ref1_2 pbias ref1_1 vstore sg13_hv_pmos w=1u l=5u
XMP_REF3 ref1_3 pbias ref1_2 vstore sg13_hv_pmos w=1u l=5u
XMP_REF4 vref pbias ref1_3 vstore sg13_hv_pmos w=1u l=5u
XMP_REF5 ref2_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_REF6 ref2_2 pbias ref2_1 vstore sg13_hv_pmos w=1u l=5u
XMP_REF7 ref2_3 pbias ref2_2 vstore sg13_hv_pmos w=1u l=5u
XMP_REF8 vref pbias ref2_3 vstore sg13_hv_pmos w=1u l=5u
XMP_REF9 ref3_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_REF10 ref3_2 pbias ref3_1 vstore sg13_hv_pmos w=1u l=5u
XMP_REF11 ref3_3 pbias ref3_2 vstore sg13_hv_pmos w=1u l=5u
XMP_REF12 vref pbias ref3_3 vstore sg13_hv_pmos w=1u l=5u
XMP_REF13 ref4_1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_REF14 ref4_2 pbias ref4_1 vstore sg13_hv_pmos w=1u l=5u
XMP_REF15 ref4_3 pbias ref4_2 vstore sg13_hv_pmos w=1u l=5u
XMP_REF16 vref pbias ref4_3 vstore sg13_hv_pmos w=1u l=5u

* PTAT resistor
* Ten identical bent units in series, as drawn, six above sense and four below.
* Units of l=103.3u b=12 give 42.70 Mohm in all at the typical resistor corner,
* and the lower section takes 40 % of the PTAT term.
XR_PTAT_UPPER1 vref ptat_upper1 gnd rhigh w=0.5u l=103.3u b=12        ; PTAT term near 0.3 V, sets the centre
XR_PTAT_UPPER2 ptat_upper1 ptat_upper2 gnd rhigh w=0.5u l=103.3u b=12
XR_PTAT_UPPER3 ptat_upper2 ptat_upper3 gnd rhigh w=0.5u l=103.3u b=12
XR_PTAT_UPPER4 ptat_upper3 ptat_upper4 gnd rhigh w=0.5u l=103.3u b=12
XR_PTAT_UPPER5 ptat_upper4 ptat_upper5 gnd rhigh w=0.5u l=103.3u b=12
XR_PTAT_UPPER6 ptat_upper5 sense gnd rhigh w=0.5u l=103.3u b=12
XR_PTAT_LOWER1 sense ptat_lower1 gnd rhigh w=0.5u l=103.3u b=12
XR_PTAT_LOWER2 ptat_lower1 ptat_lower2 gnd rhigh w=0.5u l=103.3u b=12
XR_PTAT_LOWER3 ptat_lower2 ptat_lower3 gnd rhigh w=0.5u l=103.3u b=12
XR_PTAT_LOWER4 ptat_lower3 diode gnd rhigh w=0.5u l=103.3u b=12

* reference diode
XMN_DIODE1 diode1 diode gnd gnd sg13_hv_nmos w=4u l=10u          ; two 10 um units act as one of 20 um
XMN_DIODE2 diode diode diode1 gnd sg13_hv_nmos w=4u l=10u

* settled detector
* The sink sees the drop across the lower PTAT section on its gate and outruns
* the unit source only once that drop exceeds nVt ln 4, about a third of its
* settled value, so ready tracks an absolute current and not a ratio of two
* starved ones.
XMP_SENSE starved pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMN_SENSE1 sense1 sense gnd gnd sg13_hv_nmos w=1u l=10u
XMN_SENSE2 starved sense sense1 gnd sg13_hv_nmos w=1u l=10u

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
.ends threshold
