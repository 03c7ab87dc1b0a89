.subckt comparator vstore gnd nbias inp inn ready pg

* tail
XMN_TAIL tail nbias gnd gnd sg13_hv_nmos w=1u l=5u              ; one Iref

* input pair
* Each side is two series pairs of unit devices in parallel, one unit of
* W/L with four of area for a low offset.
XMN_INP1 load_inp inp inp_series1 gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP2 inp_series1 inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP3 load_inp inp inp_series2 gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP4 inp_series2 inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INN1 load_inn inn inn_series1 gnd sg13_hv_nmos w=3u l=1.5u
XMN_INN2 inn_series1 inn tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INN3 load_inn inn inn_series2 gnd sg13_hv_nmos w=3u l=1.5u
XMN_INN4 inn_series2 inn tail gnd sg13_hv_nmos w=3u l=1.5u

* hysteresis
* While pg is high ten more input units join the inp side, so the pair trips at
* inp = inn rising and about nVt ln 11 lower falling. They are single units, to
* keep the tap's load small, and they drain into the diode load, which keeps
* their capacitance off the high-impedance decide node.
XMN_HYST load_inp pg hyst gnd sg13_hv_nmos w=1u l=0.45u
XMN_INP_H1 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H2 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H3 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H4 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H5 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H6 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H7 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H8 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H9 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u
XMN_INP_H10 hyst inp tail gnd sg13_hv_nmos w=3u l=1.5u

* diode loads
XMP_LOAD_INP load_inp load_inp vstore vstore sg13_hv_pmos w=4u l=4u
XMP_LOAD_INN load_inn load_inn vstore vstore sg13_hv_pmos w=4u l=4u

* second stage
XMP_SOURCE decide load_inp vstore vstore sg13_hv_pmos w=4u l=4u
XMP_TURN turn load_inn vstore vstore sg13_hv_pmos w=4u l=4u
XMN_TURN turn turn gnd gnd sg13_hv_nmos w=4u l=4u
XMN_SINK decide turn gnd gnd sg13_hv_nmos w=4u l=4u

* ready gate
* The ready input is skewed so that a ready level halfway up still holds pg low.
XMP_NAND_DECIDE pgb decide vstore vstore sg13_hv_pmos w=0.5u l=0.45u
XMP_NAND_READY pgb ready vstore vstore sg13_hv_pmos w=2u l=0.45u
XMN_NAND_DECIDE pgb decide series gnd sg13_hv_nmos w=0.5u l=0.45u
XMN_NAND_READY series ready gnd gnd sg13_hv_nmos w=0.5u l=4u

* pgb keeper
* decide crosses the gate's trip point at nanoamps, so without it pgb lingers mid-rail
* and pg rings on its own and the switch driver's edges. Off while pg is high, it only
* delays pg's rise until the gate pulls pgb past it, and then lets go, so pg rises once.
* The long device on gnd sets its strength, near the ready pull-down's W/L. At four times
* that the gate never wins and pg never rises. The device on pg is small, because its gate
* couples pg to vstore while the store ramps.
XMP_KEEP pgb pg keep vstore sg13_hv_pmos w=0.3u l=0.45u
XMP_KEEP_LIMIT keep gnd vstore vstore sg13_hv_pmos w=0.3u l=2.4u

* output driver
* The pull-down holds pg low whenever ready is low, because pgb then follows vstore.
XMP_OUT pg pgb vstore vstore sg13_hv_pmos w=1u l=0.45u
XMN_OUT pg pgb gnd gnd sg13_hv_nmos w=0.5u l=0.45u

.ends comparator
