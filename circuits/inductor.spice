.subckt inductor a b
L1 a middle 110.7n                                           ; best held current on the extracted multiplier at tt
R1 middle b 42.6                                              ; omega L / 40 at 2.45 GHz
.ends inductor
