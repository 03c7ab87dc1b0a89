.subckt inductor a b
L1 a middle 112.7n                                           ; resonates Ck with the rf pad at tt
R1 middle b 43.4                                              ; omega L / 40 at 2.45 GHz
.ends inductor
