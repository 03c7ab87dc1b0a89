import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Drawing

drawing = Drawing("comparator", markers=globals().get("markers") == "1")
box, via, place, label = drawing.box, drawing.via, drawing.place, drawing.label

# The hysteresis switch's gate is wired to this net, on one of the two tracks below.
HYST_GATE = "pg"

ROW_B = 0.0         # hysteresis units
RAIL_BC = 3.9       # substrate tie between the two input rows
ROW_C = 5.3         # input pair with its dummies
RAIL_CA = 9.2       # substrate tie under the second stage
ROW_A = 10.2        # ready gate, hysteresis switch, tail and second-stage mirror
ROW_D = 16.0        # pmos loads, second-stage sources and the ready gate's pull-ups
NTAP_Y = 20.8       # n-well tie on vstore

UNITS_X = 4.0       # left end of the hysteresis units; the input pair sits one unit in
LOGIC_X = 0.0       # ready gate, pmos above nmos on shared gates
HYST_X = 6.94
TAIL_X = 8.67
MIRROR_X = 16.6     # second-stage mirror, under the load of the inn side
LOAD_X = 6.94       # loads and sources, two pairs sharing vstore
RIGHT = 25.66

# Metal2 tracks
TAIL_B = ROW_B + 0.6
HYST_B = ROW_B + 2.4
TAIL_C = ROW_C + 0.5
LOAD_INN_C = ROW_C + 1.5
LOAD_INP_C = ROW_C + 2.5
DECIDE_Y = 13.9
TRACK = {"pg": 14.6, "pgb": 15.3}


def pitch(length):
    """Strip pitch of abutted hv devices of gate length length, which share their diffusion."""
    return length + 0.38


def strip(x, length, index):
    return x + 0.15 + index * pitch(length)


def gate(x, length, index):
    return x + 0.34 + length / 2 + index * pitch(length)


def device(kind, width, length, x, y):
    place(kind, {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, y)


def row(kind, width, length, x, y, count):
    for index in range(count):
        device(kind, width, length, x + index * pitch(length), y)


def gate_contact(x, length, edge, direction):
    """Poly pad beyond the active edge, with its contact 0.35 um out."""
    y = edge + 0.35 * direction
    box("GatPoly", x - length / 2, edge, x + length / 2, edge + 0.52 * direction)
    poly_contact(x, y)
    return y


def poly_contact(x, y):
    """A contact on poly; its Metal1 is 0.4 um tall for the minimum area."""
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)


def vertical(layer, x, y1, y2, width=None):
    half = (0.16 if layer == "Metal1" else 0.2) / 2 if width is None else width / 2
    box(layer, x - half, min(y1, y2), x + half, max(y1, y2))


def horizontal(layer, y, x1, x2, width=None):
    half = (0.16 if layer == "Metal1" else 0.2) / 2 if width is None else width / 2
    box(layer, min(x1, x2), y - half, max(x1, x2), y + half)


def stack(x, y):
    """Metal1 to Metal3, with Metal2 grown to its minimum area."""
    via("Metal1", "Metal3", x, y)
    box("Metal2", x - 0.145, y - 0.28, x + 0.145, y + 0.28)


def track(y, x1, x2):
    horizontal("Metal2", y, x1 - 0.145, x2 + 0.145)


def trunk(x, y1, y2):
    vertical("Metal3", x, y1 - 0.1, y2 + 0.1)


# hysteresis units
# Ten units in one diffusion, tail and hyst strips alternating, gates contacted above.
row("nmosHV", 3, 1.5, UNITS_X, ROW_B, 10)
for index in range(11):
    x = strip(UNITS_X, 1.5, index)
    via("Metal1", "Metal2", x, TAIL_B if index % 2 == 0 else HYST_B)
for index in range(10):
    gate_contact(gate(UNITS_X, 1.5, index), 1.5, ROW_B + 3.0, 1)
horizontal("Metal1", ROW_B + 3.35, gate(UNITS_X, 1.5, 0) - 0.13, gate(UNITS_X, 1.5, 9) + 0.13, 0.26)
track(TAIL_B, strip(UNITS_X, 1.5, 0), strip(UNITS_X, 1.5, 10))
track(HYST_B, strip(UNITS_X, 1.5, 1), strip(UNITS_X, 1.5, 9))

# input pair
# Four series pairs in one diffusion as inp, inn, inn, inp (ABBA): load_inp, tail, load_inn,
# tail and load_inp on the shared strips, series nodes between. inp gates are contacted
# above, inn gates below.
PAIR_X = UNITS_X + pitch(1.5)
row("nmosHV", 3, 1.5, PAIR_X, ROW_C, 8)
for index, y in ((0, LOAD_INP_C), (2, TAIL_C), (4, LOAD_INN_C), (6, TAIL_C), (8, LOAD_INP_C)):
    via("Metal1", "Metal2", strip(PAIR_X, 1.5, index), y)
for index in (0, 1, 6, 7):
    gate_contact(gate(PAIR_X, 1.5, index), 1.5, ROW_C + 3.0, 1)
for index in (2, 3, 4, 5):
    gate_contact(gate(PAIR_X, 1.5, index), 1.5, ROW_C, -1)
horizontal("Metal1", ROW_C + 3.35, gate(PAIR_X, 1.5, 0) - 0.13, gate(PAIR_X, 1.5, 7) + 0.13, 0.26)
horizontal("Metal1", ROW_C - 0.35, gate(PAIR_X, 1.5, 2) - 0.13, gate(PAIR_X, 1.5, 5) + 0.13, 0.26)
track(LOAD_INP_C, strip(PAIR_X, 1.5, 0), strip(PAIR_X, 1.5, 8))

# dummies, all on gnd
for x in (PAIR_X - 0.3 - 2.18, PAIR_X + 8 * pitch(1.5) + 0.6):
    device("nmosHV", 3, 1.5, x, ROW_C)
    gate_contact(gate(x, 1.5, 0), 1.5, ROW_C + 3.0, 1)
    horizontal("Metal1", ROW_C + 3.35, strip(x, 1.5, 0) - 0.08, strip(x, 1.5, 1) + 0.08, 0.26)
    for index in (0, 1):
        vertical("Metal1", strip(x, 1.5, index), RAIL_BC + 0.25, RAIL_CA + 0.25)

# substrate ties
place("ptap1", {"w": "21u", "l": "0.5u"}, UNITS_X - 1.0, RAIL_BC)
place("ptap1", {"w": f"{RIGHT}u", "l": "0.5u"}, LOGIC_X, RAIL_CA)
label("Metal1", "gnd", LOGIC_X + 1.0, RAIL_CA + 0.25)

# ready gate, nmos
# decide, ready and pgb gates in one diffusion, with pgb, series, gnd and pg on the strips.
# Each gate runs on up as the gate of the pmos above it.
SERIES_X = LOGIC_X + pitch(0.45)
OUT_X = SERIES_X + pitch(4)
device("nmosHV", 0.5, 0.45, LOGIC_X, ROW_A)
device("nmosHV", 0.5, 4, SERIES_X, ROW_A)
device("nmosHV", 0.5, 0.45, OUT_X, ROW_A)
PGB_X = strip(LOGIC_X, 0.45, 0)
PG_X = strip(OUT_X, 0.45, 1)
DECIDE_X = gate(LOGIC_X, 0.45, 0)
READY_X = gate(SERIES_X, 4, 0)
OUT_GATE_X = gate(OUT_X, 0.45, 0)
vertical("Metal1", strip(OUT_X, 0.45, 0), RAIL_CA + 0.25, ROW_A)
vertical("Metal1", strip(SERIES_X, 4, 0), ROW_A, ROW_A + 0.62)     # M1.d area of the series strip

# ready gate, pmos
# NAND_READY's pmos stands over the middle of its nmos gate, pgb on the left strip.
device("pmosHV", 0.5, 0.45, LOGIC_X, ROW_D)
device("pmosHV", 2, 0.45, READY_X - 0.565, ROW_D)
device("pmosHV", 1, 0.45, OUT_X, ROW_D)
for x in (DECIDE_X, READY_X, OUT_GATE_X):
    box("GatPoly", x - 0.225, ROW_A + 0.6, x + 0.225, ROW_D - 0.1)

# pgb and pg, nmos to pmos
vertical("Metal1", PGB_X, ROW_A + 0.5, ROW_D)
vertical("Metal1", PG_X, ROW_A + 0.5, ROW_D)
vertical("Metal1", READY_X - 0.415, TRACK["pgb"], ROW_D)
horizontal("Metal1", TRACK["pgb"], PGB_X - 0.08, OUT_GATE_X + 0.13)
poly_contact(OUT_GATE_X, TRACK["pgb"])
label("Metal1", "pg", PG_X, ROW_A + 2.0)

# decide and ready gates
poly_contact(DECIDE_X, DECIDE_Y)
via("Metal1", "Metal2", DECIDE_X, DECIDE_Y)
poly_contact(READY_X, ROW_A + 2.0)
label("Metal1", "ready", READY_X, ROW_A + 2.0)

# pg and pgb tracks
via("Metal1", "Metal2", PG_X, TRACK["pg"])
track(TRACK["pg"], PG_X, HYST_X + 0.565)
via("Metal1", "Metal2", OUT_GATE_X - 0.5, TRACK["pgb"])
track(TRACK["pgb"], OUT_GATE_X - 0.5, HYST_X + 0.565)

# hysteresis switch
# load_inp on the left strip, which runs straight up to the load's strip, hyst on the right.
device("nmosHV", 1, 0.45, HYST_X, ROW_A)
hyst_gate = HYST_X + 0.565
stack(hyst_gate, gate_contact(hyst_gate, 0.45, ROW_A + 1.0, 1))
trunk(hyst_gate, ROW_A + 1.35, max(TRACK.values()))
via("Metal2", "Metal3", hyst_gate, TRACK[HYST_GATE])
vertical("Metal1", HYST_X + 0.15, ROW_A + 1.0, ROW_D - 0.35)

# tail
device("nmosHV", 1, 5, TAIL_X, ROW_A)
nbias_y = gate_contact(gate(TAIL_X, 5, 0), 5, ROW_A + 1.0, 1)
label("Metal1", "nbias", gate(TAIL_X, 5, 0), nbias_y)
vertical("Metal1", strip(TAIL_X, 5, 1), RAIL_CA + 0.25, ROW_A)

# second-stage mirror
# decide, gnd and turn on the strips; the gates and the turn strip are joined above.
row("nmosHV", 4, 4, MIRROR_X, ROW_A, 2)
for index in (0, 1):
    gate_contact(gate(MIRROR_X, 4, index), 4, ROW_A + 4.0, 1)
turn_x = strip(MIRROR_X, 4, 2)
horizontal("Metal1", ROW_A + 4.35, gate(MIRROR_X, 4, 0) - 0.13, turn_x + 0.08, 0.26)
vertical("Metal1", strip(MIRROR_X, 4, 1), RAIL_CA + 0.25, ROW_A)
vertical("Metal1", turn_x, ROW_A + 4.0, ROW_D)

# decide to source and ready gate
decide_x = strip(MIRROR_X, 4, 0)
source_x = strip(LOAD_X, 4, 2)
vertical("Metal1", decide_x, ROW_A + 4.0, ROW_A + 4.78)
horizontal("Metal1", ROW_A + 4.7, source_x - 0.08, decide_x + 0.08)
vertical("Metal1", source_x, ROW_A + 4.7, ROW_D)
via("Metal1", "Metal2", decide_x, DECIDE_Y)
track(DECIDE_Y, DECIDE_X, decide_x)

# loads and second-stage sources
# load_inp, vstore and decide under the load_inp gates; load_inn, vstore and turn under the
# load_inn gates. Each pair's gates are joined below to its diode strip.
row("pmosHV", 4, 4, LOAD_X, ROW_D, 2)
row("pmosHV", 4, 4, MIRROR_X, ROW_D, 2)
for x in (LOAD_X, MIRROR_X):
    for index in (0, 1):
        gate_contact(gate(x, 4, index), 4, ROW_D, -1)
    horizontal("Metal1", ROW_D - 0.35, strip(x, 4, 0) - 0.08, gate(x, 4, 1) + 0.13, 0.26)
    vertical("Metal1", strip(x, 4, 0), ROW_D - 0.35, ROW_D)
    vertical("Metal1", strip(x, 4, 1), ROW_D + 4.0, NTAP_Y + 0.2)

# pgb keeper
# Above the ready gate's pmos in one diffusion: vstore on the left strip, which the first tie
# runs through, the limit on gnd, keep, the switch on pg and pgb on the right strip. pgb runs
# down to its track on Metal2. The gates are contacted above, the limit's to the substrate tie
# on Metal3 and the switch's to the output's pmos on Metal2.
KEEP_Y = 18.75
LIMIT_X = SERIES_X
KEEP_X = LIMIT_X + pitch(2.4)
device("pmosHV", 0.3, 2.4, LIMIT_X, KEEP_Y)
device("pmosHV", 0.3, 0.45, KEEP_X, KEEP_Y)
keep_gate_y = KEEP_Y + 0.65
limit_gate_x = gate(LIMIT_X, 2.4, 0)
keep_gate_x = gate(KEEP_X, 0.45, 0)
box("GatPoly", limit_gate_x - 1.2, KEEP_Y + 0.3, limit_gate_x + 1.2, KEEP_Y + 0.82)
box("GatPoly", keep_gate_x - 0.225, KEEP_Y + 0.3, keep_gate_x + 0.225, KEEP_Y + 0.82)
poly_contact(limit_gate_x, keep_gate_y)
stack(limit_gate_x, keep_gate_y)
stack(limit_gate_x, RAIL_CA + 0.25)
trunk(limit_gate_x, RAIL_CA + 0.25, keep_gate_y)
poly_contact(keep_gate_x, keep_gate_y)
via("Metal1", "Metal2", keep_gate_x, keep_gate_y)
horizontal("Metal2", keep_gate_y, keep_gate_x, PG_X + 0.1)
via("Metal1", "Metal2", PG_X, ROW_D + 0.5)
vertical("Metal2", PG_X, ROW_D + 0.5, keep_gate_y + 0.1)
keep_pgb_x = strip(KEEP_X, 0.45, 1)
via("Metal1", "Metal2", keep_pgb_x, KEEP_Y + 0.15)
for x in (strip(KEEP_X, 0.45, 0), keep_pgb_x):
    vertical("Metal1", x, KEEP_Y, KEEP_Y + 0.65)                # M1.d area of the narrow strips
via("Metal1", "Metal2", keep_pgb_x, TRACK["pgb"])
vertical("Metal2", keep_pgb_x, TRACK["pgb"], KEEP_Y + 0.15)
horizontal("Metal2", TRACK["pgb"], keep_pgb_x, OUT_GATE_X - 0.5)

# n-well and its tie on vstore
# The second tie turns under the keeper onto the first.
place("ntap1", {"w": f"{RIGHT}u", "l": "1u"}, LOGIC_X, NTAP_Y)
for x, top in ((LOGIC_X + 0.98, 0.5), (LOGIC_X + 5.36, 1.0)):
    vertical("Metal1", x, ROW_D + top, NTAP_Y + 0.2)
vertical("Metal1", READY_X + 0.415, ROW_D + 2.0, ROW_D + 2.38)
horizontal("Metal1", ROW_D + 2.3, LOGIC_X + 0.98, READY_X + 0.495)
box("NWell", LOGIC_X - 0.62, ROW_D - 0.62, RIGHT + 0.62, NTAP_Y + 1.62)

label("Metal1", "vstore", LOGIC_X + 1.0, NTAP_Y + 0.5)

# p+ implant over the whole pmos row, since the gaps between devices are narrower than pSD.b
box("pSD", LOGIC_X - 0.18, ROW_D - 0.4, RIGHT + 0.18, ROW_D + 4.4)

# thick oxide everywhere
box("ThickGateOx", LOGIC_X - 0.62, ROW_B - 0.6, RIGHT + 0.62, NTAP_Y + 1.62)

# tail to both input rows
tail_x = strip(TAIL_X, 5, 0)
stack(tail_x, ROW_A + 0.4)
trunk(tail_x, TAIL_B, ROW_A + 0.4)
via("Metal2", "Metal3", tail_x, TAIL_C)
via("Metal2", "Metal3", tail_x, TAIL_B)
track(TAIL_C, tail_x, strip(PAIR_X, 1.5, 6))

# hyst to the units
hyst_x = strip(HYST_X, 0.45, 1)
stack(hyst_x, ROW_A + 0.6)
trunk(hyst_x, HYST_B, ROW_A + 0.6)
via("Metal2", "Metal3", hyst_x, HYST_B)

# load_inp to the switch
load_inp_x = strip(HYST_X, 0.45, 0)
stack(load_inp_x, ROW_A + 0.4)
trunk(load_inp_x, LOAD_INP_C, ROW_A + 0.4)
via("Metal2", "Metal3", load_inp_x, LOAD_INP_C)

# load_inn to its load
load_inn_x = strip(MIRROR_X, 4, 0)
stack(load_inn_x, ROW_D - 0.35)
trunk(load_inn_x, LOAD_INN_C, ROW_D - 0.35)
via("Metal2", "Metal3", load_inn_x, LOAD_INN_C)
track(LOAD_INN_C, strip(PAIR_X, 1.5, 4), load_inn_x)

# inp gates on one trunk
inp_x = strip(PAIR_X, 1.5, 4)
stack(inp_x, ROW_B + 3.35)
stack(inp_x, ROW_C + 3.35)
trunk(inp_x, ROW_B + 3.35, ROW_C + 3.35)
label("Metal3", "inp", inp_x, ROW_C + 0.9)
label("Metal1", "inn", gate(PAIR_X, 1.5, 3), ROW_C - 0.35)

output = globals().get("output", "build/comparator.gds")
drawing.write(output)
