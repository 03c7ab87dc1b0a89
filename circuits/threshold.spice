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
* The mirror is two series pairs of unit devices in parallel, as in the
* reference, and the diode is large, because both set the threshold directly.
XMP_REF1 ref1 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_REF2 vref pbias ref1 vstore sg13_hv_pmos w=1u l=5u
XMP_REF3 ref2 pbias vstore vstore sg13_hv_pmos w=1u l=5u
XMP_REF4 vref pbias ref2 vstore sg13_hv_pmos w=1u l=5u

* PTAT resistor
* Straight segments in series, as drawn. Segments of l=100.57u give the bent
* resistors of w=0.5u l=100u, b=77 above sense and b=52 below, within 0.03 % at
* every resistor corner.
XR_PTAT_UPPER1 vref ptat_upper1 gnd rhigh w=0.5u l=100.57u b=0        ; PTAT term near 0.3 V, sets the centre
XR_PTAT_UPPER2 ptat_upper1 ptat_upper2 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER3 ptat_upper2 ptat_upper3 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER4 ptat_upper3 ptat_upper4 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER5 ptat_upper4 ptat_upper5 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER6 ptat_upper5 ptat_upper6 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER7 ptat_upper6 ptat_upper7 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER8 ptat_upper7 ptat_upper8 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER9 ptat_upper8 ptat_upper9 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER10 ptat_upper9 ptat_upper10 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER11 ptat_upper10 ptat_upper11 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER12 ptat_upper11 ptat_upper12 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER13 ptat_upper12 ptat_upper13 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER14 ptat_upper13 ptat_upper14 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER15 ptat_upper14 ptat_upper15 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER16 ptat_upper15 ptat_upper16 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER17 ptat_upper16 ptat_upper17 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER18 ptat_upper17 ptat_upper18 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER19 ptat_upper18 ptat_upper19 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER20 ptat_upper19 ptat_upper20 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER21 ptat_upper20 ptat_upper21 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER22 ptat_upper21 ptat_upper22 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER23 ptat_upper22 ptat_upper23 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER24 ptat_upper23 ptat_upper24 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER25 ptat_upper24 ptat_upper25 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER26 ptat_upper25 ptat_upper26 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER27 ptat_upper26 ptat_upper27 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER28 ptat_upper27 ptat_upper28 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER29 ptat_upper28 ptat_upper29 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER30 ptat_upper29 ptat_upper30 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER31 ptat_upper30 ptat_upper31 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER32 ptat_upper31 ptat_upper32 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER33 ptat_upper32 ptat_upper33 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER34 ptat_upper33 ptat_upper34 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER35 ptat_upper34 ptat_upper35 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER36 ptat_upper35 ptat_upper36 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER37 ptat_upper36 ptat_upper37 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER38 ptat_upper37 ptat_upper38 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER39 ptat_upper38 ptat_upper39 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER40 ptat_upper39 ptat_upper40 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER41 ptat_upper40 ptat_upper41 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER42 ptat_upper41 ptat_upper42 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER43 ptat_upper42 ptat_upper43 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER44 ptat_upper43 ptat_upper44 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER45 ptat_upper44 ptat_upper45 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER46 ptat_upper45 ptat_upper46 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER47 ptat_upper46 ptat_upper47 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER48 ptat_upper47 ptat_upper48 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER49 ptat_upper48 ptat_upper49 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER50 ptat_upper49 ptat_upper50 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER51 ptat_upper50 ptat_upper51 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER52 ptat_upper51 ptat_upper52 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER53 ptat_upper52 ptat_upper53 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER54 ptat_upper53 ptat_upper54 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER55 ptat_upper54 ptat_upper55 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER56 ptat_upper55 ptat_upper56 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER57 ptat_upper56 ptat_upper57 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER58 ptat_upper57 ptat_upper58 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER59 ptat_upper58 ptat_upper59 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER60 ptat_upper59 ptat_upper60 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER61 ptat_upper60 ptat_upper61 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER62 ptat_upper61 ptat_upper62 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER63 ptat_upper62 ptat_upper63 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER64 ptat_upper63 ptat_upper64 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER65 ptat_upper64 ptat_upper65 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER66 ptat_upper65 ptat_upper66 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER67 ptat_upper66 ptat_upper67 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER68 ptat_upper67 ptat_upper68 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER69 ptat_upper68 ptat_upper69 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER70 ptat_upper69 ptat_upper70 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER71 ptat_upper70 ptat_upper71 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER72 ptat_upper71 ptat_upper72 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER73 ptat_upper72 ptat_upper73 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER74 ptat_upper73 ptat_upper74 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER75 ptat_upper74 ptat_upper75 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER76 ptat_upper75 ptat_upper76 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER77 ptat_upper76 ptat_upper77 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_UPPER78 ptat_upper77 sense gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER1 sense ptat_lower1 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER2 ptat_lower1 ptat_lower2 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER3 ptat_lower2 ptat_lower3 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER4 ptat_lower3 ptat_lower4 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER5 ptat_lower4 ptat_lower5 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER6 ptat_lower5 ptat_lower6 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER7 ptat_lower6 ptat_lower7 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER8 ptat_lower7 ptat_lower8 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER9 ptat_lower8 ptat_lower9 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER10 ptat_lower9 ptat_lower10 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER11 ptat_lower10 ptat_lower11 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER12 ptat_lower11 ptat_lower12 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER13 ptat_lower12 ptat_lower13 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER14 ptat_lower13 ptat_lower14 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER15 ptat_lower14 ptat_lower15 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER16 ptat_lower15 ptat_lower16 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER17 ptat_lower16 ptat_lower17 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER18 ptat_lower17 ptat_lower18 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER19 ptat_lower18 ptat_lower19 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER20 ptat_lower19 ptat_lower20 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER21 ptat_lower20 ptat_lower21 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER22 ptat_lower21 ptat_lower22 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER23 ptat_lower22 ptat_lower23 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER24 ptat_lower23 ptat_lower24 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER25 ptat_lower24 ptat_lower25 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER26 ptat_lower25 ptat_lower26 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER27 ptat_lower26 ptat_lower27 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER28 ptat_lower27 ptat_lower28 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER29 ptat_lower28 ptat_lower29 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER30 ptat_lower29 ptat_lower30 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER31 ptat_lower30 ptat_lower31 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER32 ptat_lower31 ptat_lower32 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER33 ptat_lower32 ptat_lower33 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER34 ptat_lower33 ptat_lower34 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER35 ptat_lower34 ptat_lower35 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER36 ptat_lower35 ptat_lower36 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER37 ptat_lower36 ptat_lower37 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER38 ptat_lower37 ptat_lower38 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER39 ptat_lower38 ptat_lower39 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER40 ptat_lower39 ptat_lower40 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER41 ptat_lower40 ptat_lower41 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER42 ptat_lower41 ptat_lower42 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER43 ptat_lower42 ptat_lower43 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER44 ptat_lower43 ptat_lower44 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER45 ptat_lower44 ptat_lower45 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER46 ptat_lower45 ptat_lower46 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER47 ptat_lower46 ptat_lower47 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER48 ptat_lower47 ptat_lower48 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER49 ptat_lower48 ptat_lower49 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER50 ptat_lower49 ptat_lower50 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER51 ptat_lower50 ptat_lower51 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER52 ptat_lower51 ptat_lower52 gnd rhigh w=0.5u l=100.57u b=0
XR_PTAT_LOWER53 ptat_lower52 diode gnd rhigh w=0.5u l=100.57u b=0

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
