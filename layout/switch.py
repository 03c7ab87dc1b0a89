import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Drawing

drawing = Drawing("switch", markers=globals().get("markers") == "1")
box, via, place, label = drawing.box, drawing.via, drawing.place, drawing.label

FINGERS = 4
FINGER_PITCH = 0.83     # source and drain strips of the kit's pmosHV
FINGER_WIDTH = 2.5      # 10 um in four fingers
SOURCE_Y = 0.35         # vias of the source strips, under the vstore bus
DRAIN_Y = 2.05          # vias of the drain strips, under the vload bus
GATE_Y = 2.88           # poly bar joining the pass fingers, and the gate node
PG_Y = -0.45            # pg, under both driver gates
DRIVER_X = 4.9          # pull-up beside the pass device, in its well
SINK_X = 10.4           # pull-down outside the well
RING = (-1.9, -2.0, 7.9, 4.6)   # outer edge of the n-well tie


def strip(index):
    return FINGER_PITCH * index + 0.15


# pass device
# Fingers alternate source and drain, so the three source strips go to vstore and the two drain
# strips to vload.
place("pmosHV", {"w": "10u", "l": "0.45u", "ng": str(FINGERS)}, 0, 0)
for index in range(FINGERS + 1):
    via("Metal1", "Metal2", strip(index), SOURCE_Y if index % 2 == 0 else DRAIN_Y)
box("GatPoly", 0.34, FINGER_WIDTH + 0.18, 0.79 + FINGER_PITCH * (FINGERS - 1), GATE_Y + 0.2)
box("Cont", 1.73, GATE_Y - 0.08, 1.89, GATE_Y + 0.08)

# driver pull-up, in the pass device's well
place("pmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, DRIVER_X, 0)
via("Metal1", "Metal2", DRIVER_X + 0.15, SOURCE_Y)
box("Metal1", DRIVER_X + 0.90, 1.0, DRIVER_X + 1.06, GATE_Y + 0.13)
box("GatPoly", DRIVER_X + 0.34, PG_Y - 0.17, DRIVER_X + 0.79, -0.18)
box("Cont", DRIVER_X + 0.485, PG_Y - 0.08, DRIVER_X + 0.645, PG_Y + 0.08)
box("Metal1", DRIVER_X + 0.42, PG_Y - 0.18, DRIVER_X + 0.71, PG_Y + 0.18)      # M1.d area
via("Metal1", "Metal2", DRIVER_X + 0.565, PG_Y)

# gate node, pass gates to the pull-up's drain
box("Metal1", 1.68, GATE_Y - 0.13, DRIVER_X + 1.06, GATE_Y + 0.13)
via("Metal1", "Metal2", DRIVER_X + 0.98, GATE_Y)

# n-well tie around the pass device and the pull-up
# The four bars stand 0.3 um apart at the corners, so that their contact arrays keep their
# spacing, and Metal1 joins them there.
left, bottom, right, top = RING
place("ntap1", {"w": "1u", "l": f"{top - bottom:.2f}u"}, left, bottom)
place("ntap1", {"w": "1u", "l": f"{top - bottom:.2f}u"}, right - 1.0, bottom)
span = right - left - 2.6
place("ntap1", {"w": f"{span:.2f}u", "l": "1u"}, left + 1.3, bottom)
place("ntap1", {"w": f"{span:.2f}u", "l": "1u"}, left + 1.3, top - 1.0)
for x1, x2 in ((left + 0.92, left + 1.45), (right - 1.45, right - 0.92)):
    for y in (bottom, top - 1.0):
        box("Metal1", x1, y + 0.11, x2, y + 0.89)
box("NWell", left - 0.62, bottom - 0.62, right + 0.62, top + 0.62)
box("ThickGateOx", left - 0.62, bottom - 0.62, right + 0.62, top + 0.62)
via("Metal1", "Metal2", right - 0.5, SOURCE_Y)

# driver pull-down and its substrate tie
place("nmosHV", {"w": "0.5u", "l": "2u", "ng": "1"}, SINK_X, 0)
box("Metal1", SINK_X + 0.07, 0.5, SINK_X + 0.23, GATE_Y + 0.13)
via("Metal1", "Metal2", SINK_X + 0.15, GATE_Y)
box("GatPoly", SINK_X + 1.1, PG_Y - 0.25, SINK_X + 1.6, -0.18)
box("Cont", SINK_X + 1.27, PG_Y - 0.08, SINK_X + 1.43, PG_Y + 0.08)
box("Metal1", SINK_X + 1.205, PG_Y - 0.18, SINK_X + 1.495, PG_Y + 0.18)
via("Metal1", "Metal2", SINK_X + 1.35, PG_Y)
place("ptap1", {"w": "1u", "l": "1u"}, SINK_X + 3.3, -0.25)
box("Metal1", SINK_X + 2.45, 0.05, SINK_X + 3.4, 0.45)

# pg hold capacitor, bottom plate to the substrate tie
HOLD_X, HOLD_Y = SINK_X + 1.6, 4.0
place("cmim", {"w": "2.3u", "l": "2.3u"}, HOLD_X, HOLD_Y)
drawing.no_fill(HOLD_X - 0.7, HOLD_Y - 0.7, HOLD_X + 3.0, HOLD_Y + 3.0)
via("Metal1", "Metal5", SINK_X + 3.8, 0.25, 2)
box("Metal5", SINK_X + 3.5, 0.1, SINK_X + 4.1, HOLD_Y)
via("Metal2", "TopMetal1", SINK_X + 5.6, HOLD_Y + 1.15, 2)
box("TopMetal1", HOLD_X + 0.33, HOLD_Y + 0.33, SINK_X + 6.42, HOLD_Y + 1.97)
box("Metal2", SINK_X + 5.45, PG_Y - 0.13, SINK_X + 5.75, HOLD_Y + 1.3)

# buses on Metal2
box("Metal2", -0.2, SOURCE_Y - 0.25, right, SOURCE_Y + 0.25)
box("Metal2", -0.2, DRAIN_Y - 0.25, SINK_X + 4.2, DRAIN_Y + 0.25)
box("Metal2", DRIVER_X + 0.8, GATE_Y - 0.13, SINK_X + 0.3, GATE_Y + 0.13)
box("Metal2", DRIVER_X + 0.42, PG_Y - 0.13, SINK_X + 5.75, PG_Y + 0.13)

# ports
label("Metal2", "vstore", right - 0.5, SOURCE_Y)
label("Metal2", "vload", SINK_X + 4.0, DRAIN_Y)
label("Metal2", "pg", SINK_X + 2.3, PG_Y)
label("Metal1", "gnd", SINK_X + 3.8, 0.25)

drawing.write(globals().get("output", "build/switch.gds"))
