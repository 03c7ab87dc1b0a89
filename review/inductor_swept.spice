* The inductor of circuits/inductor.spice with its value as the parameter inductance and the
* series resistance that keeps its Q at 40 at 2.45 GHz, for review/held_inductance.toml.
.param inductance=110.7n

.subckt inductor a b
L1 a middle {inductance}
R1 middle b {2*3.14159265*2.45e9*inductance/40}
.ends inductor
