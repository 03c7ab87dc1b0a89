import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from draw import NO_FILL

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("multiplier")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LABELS = {"Metal3": (30, 25), "Metal5": (67, 25), "TopMetal2": (134, 25)}

STAGES = 5
PITCH = 12.0        # one stage, set by the lv wells and their buried-layer spacing (NBL.c 3.2 um)
HOLD_Y = 0.0        # hold capacitors, bottom plates on the gnd strip
CLAMP_Y = 9.5       # hv clamps
DIODE_Y = 16.6      # lv diodes, their taps' buried layer 2.2 um above the clamp wells (NBL.d)
COUPLING_Y = 19.6   # coupling capacitors, bottom plates on the rf trunk
GROUND_X = -4.5     # gnd bar of Metal5 at the left end
BUS = 0.4           # node buses of Metal2 run this far outside each device row
DIODE_BUS = DIODE_Y + 1.0 + BUS    # above the diodes, so the coupled node is short
CLAMP_BUS = CLAMP_Y - BUS


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))


def place(name, parameters, x, y):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


def via(bottom, top_layer, x, y, columns=1):
    parameters = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": columns}
    place("via_stack", parameters, x, y)


def lv_diode(x, y, well_on_source):
    """A diode-connected lv PMOS turned upside down, terminals up and gate and n-well tap down; drain on the right."""
    cell = layout.create_cell("pmos", "SG13_dev", {"w": "1u", "l": "0.13u", "ng": "1"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, um(x), um(y + 1.0))))
    place("ntap1", {"w": "1u", "l": "1u"}, x, y - 3.0)
    box("NWell", x - 0.31, y - 3.24, x + 1.24, y + 1.31)

    # gate to drain
    box("GatPoly", x + 0.34, y - 0.52, x + 0.70, y - 0.18)
    box("Cont", x + 0.47, y - 0.43, x + 0.63, y - 0.27)
    box("Metal1", x + 0.42, y - 0.48, x + 0.74, y - 0.22)
    box("Metal1", x + 0.58, y - 0.48, x + 0.74, y)

    # well to its terminal
    if well_on_source:
        box("Metal1", x + 0.07, y - 2.1, x + 0.23, y)
    else:
        box("Metal1", x + 0.58, y - 2.1, x + 0.74, y - 0.48)

    # source and drain up to the bus
    for strip in (0.07, 0.58):
        box("Metal1", x + strip, y + 1.0, x + strip + 0.16, y + 1.0 + BUS + 0.1)
        via("Metal1", "Metal2", x + strip + 0.08, y + 1.0 + BUS)


def clamp(x, y):
    """A diode-connected hv PMOS, gate and drain on the left, source and n-well on the right."""
    place("pmosHV", {"w": "1u", "l": "5u", "ng": "1"}, x, y)
    place("ntap1", {"w": "1u", "l": "1u"}, x + 6.4, y)
    box("NWell", x - 0.62, y - 0.62, x + 8.02, y + 1.62)
    box("ThickGateOx", x - 0.62, y - 0.62, x + 8.02, y + 1.62)

    # gate to drain
    box("GatPoly", x + 0.34, y + 1.18, x + 0.70, y + 1.52)
    box("Cont", x + 0.47, y + 1.27, x + 0.63, y + 1.43)
    box("Metal1", x + 0.07, y + 1.22, x + 0.68, y + 1.48)
    box("Metal1", x + 0.07, y + 1.0, x + 0.23, y + 1.48)

    # source to well
    box("Metal1", x + 5.45, y + 0.3, x + 6.6, y + 0.7)

    # source and drain down to the bus
    for strip in (0.07, 5.45):
        box("Metal1", x + strip, y - BUS - 0.1, x + strip + 0.16, y)
        via("Metal1", "Metal2", x + strip + 0.08, y - BUS)


def substrate_tie(x, y):
    place("ptap1", {"w": "0.5u", "l": "1u"}, x, y)
    via("Metal1", "Metal4", x + 0.25, y + 0.5, 2)


def mim(x, y, side):
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


# stages in chain order
for stage in range(STAGES):
    x = stage * PITCH
    last = stage == STAGES - 1

    # devices
    lv_diode(x + 1.0, DIODE_Y, well_on_source=True)
    lv_diode(x + 6.0, DIODE_Y, well_on_source=False)
    clamp(x + 1.5, CLAMP_Y)
    substrate_tie(x + 3.2, DIODE_Y - 3.0)
    substrate_tie(x + 10.2, CLAMP_Y)
    if not last:
        substrate_tie(x + 9.5, DIODE_Y - 3.0)

    # coupled node, diode to diode and up to its capacitor
    box("Metal2", x + 1.66 - 0.145, DIODE_BUS - 0.1, x + 6.15 + 0.145, DIODE_BUS + 0.1)
    via("Metal2", "TopMetal1", x + 4.6, DIODE_BUS, 2)
    box("TopMetal1", x + 3.78, DIODE_BUS - 0.82, x + 5.42, COUPLING_Y + 1.5)
    mim(x + 2.0, COUPLING_Y, 7.25)

    # hold node, diode row to clamp row to its capacitor and to the next stage
    spine = x + 11.8
    end = spine + 0.145 if last else x + PITCH + 1.15 + 0.145
    box("Metal2", x + 6.66 - 0.145, DIODE_BUS - 0.1, end, DIODE_BUS + 0.1)
    end = spine + 0.145 if last else x + PITCH + 1.65 + 0.145
    box("Metal2", x + 7.03 - 0.145, CLAMP_BUS - 0.1, end, CLAMP_BUS + 0.1)
    via("Metal2", "Metal3", spine, DIODE_BUS)
    via("Metal2", "Metal3", spine, CLAMP_BUS)
    box("Metal3", spine - 0.145, 4.0, spine + 0.145, DIODE_BUS + 0.1)
    via("Metal3", "TopMetal1", spine, 4.0, 2)
    box("TopMetal1", x + 7.5, 3.1, spine + 0.82, 4.9)
    mim(x + 2.0, HOLD_Y, 7.25)
    if last:
        label("Metal3", "vstore", spine, 8.0)

# rf trunk joining the coupling capacitors' bottom plates
right = (STAGES - 1) * PITCH + 9.85
box("Metal5", -3.0, COUPLING_Y + 6.35, right, COUPLING_Y + 7.35)

# rf pad landing and shunt capacitor
via("Metal5", "TopMetal2", -2.0, COUPLING_Y + 6.85)
label("TopMetal2", "rf", -2.0, COUPLING_Y + 6.85)
place("cmim", {"w": "1.14u", "l": "1.15u"}, -2.57, COUPLING_Y + 2.0)   # 1.14 um square is under MIM.f (1.30 um2)
box("TopMetal1", -2.82, COUPLING_Y + 1.94, -1.18, COUPLING_Y + 6.5)

# gnd strip joining the hold capacitors' bottom plates, and the bar to the first stage
box("Metal5", GROUND_X - 0.5, HOLD_Y - 0.6, right, HOLD_Y + 1.4)
box("Metal5", GROUND_X - 0.5, HOLD_Y - 0.6, GROUND_X + 0.5, COUPLING_Y + 2.4)
box("Metal5", GROUND_X - 0.5, COUPLING_Y + 1.4, -3.0, COUPLING_Y + 2.4)
label("Metal5", "gnd", GROUND_X, HOLD_Y + 0.4)

# first stage's lower node is gnd
box("Metal2", GROUND_X, DIODE_BUS - 0.1, 1.15 + 0.145, DIODE_BUS + 0.1)
box("Metal2", GROUND_X, CLAMP_BUS - 0.1, 1.65 + 0.145, CLAMP_BUS + 0.1)
via("Metal2", "Metal5", GROUND_X, DIODE_BUS, 2)
via("Metal2", "Metal5", GROUND_X, CLAMP_BUS, 2)
substrate_tie(-1.0, DIODE_Y - 3.0)
substrate_tie(-0.7, CLAMP_Y)

# substrate ties to gnd on Metal4
for y in (DIODE_Y - 2.5, CLAMP_Y + 0.5):
    box("Metal4", GROUND_X, y - 0.3, (STAGES - 1) * PITCH + 10.8, y + 0.3)
    via("Metal4", "Metal5", GROUND_X, y, 2)

# no-fill markers over the capacitor rows and the rf trunk, in the chip's copy alone
# (layout/draw.py says why)
if globals().get("markers") == "1":
    for y1, y2 in ((HOLD_Y - 0.8, HOLD_Y + 8.05), (COUPLING_Y - 0.8, COUPLING_Y + 7.55)):
        for marker in NO_FILL.values():
            top.shapes(layout.layer(*marker)).insert(db.Box(um(GROUND_X - 0.5), um(y1), um(right + 0.2), um(y2)))

output = globals().get("output", "build/multiplier.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
