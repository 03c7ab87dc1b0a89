import os
import sys

sys.path.insert(0, os.path.dirname(__file__))

from draw import Drawing

drawing = Drawing("threshold", markers=globals().get("markers") == "1")
box, via, place, label = drawing.box, drawing.via, drawing.place, drawing.label

# PTAT resistor field, identical bent rhigh units side by side, upper section first
LEG_PITCH = 0.68            # poly width and the 0.18 um poly space of the kit's own meander
UNIT_LENGTH = 103.3         # one leg, as the model and the PCell take l
UNIT_BENDS = 12
UNIT_PITCH = (UNIT_BENDS + 1) * LEG_PITCH
UNIT_REACH = 104.62         # the PCell's extent along the legs, 0.66 um past l at each end
UPPER_UNITS = 6
LOWER_UNITS = 4
UNITS = UPPER_UNITS + LOWER_UNITS
FIELD_TOP = 100.0
FIELD_BOTTOM = FIELD_TOP - UNIT_REACH
HEAD_BOTTOM = FIELD_BOTTOM - 0.28   # centres of each unit's contact heads
HEAD_TOP = FIELD_TOP + 0.28

# tracks between the field and the devices
VREF_TRACK = 100.35         # Metal4
GROUND_TRACK = 101.0        # Metal3
SENSE_TRACK = 101.4         # Metal2
VSTORE_TRACK = 101.6        # Metal3
VSENSE_TRACK = 102.2        # Metal3
LOWER_TRACK = 102.8         # Metal3
BAND_Y = 103.4              # bottom of the device band

# divider, five wells side by side from the left dummy to the right dummy
DIVIDER_X = 0.8             # first row of the left dummy
DIVIDER_Y = BAND_Y + 1.54   # source end of every row, the taps below it
WELL_PITCH = 4.7            # the taps' buried layers 3.2 um apart (NBL.c)
LV_ROW = 0.51               # rows of one well share one gate, their poly just touching
LV_LENGTH = 10.74           # one lv unit's active, contact to contact

# compensation capacitors: the top one, then the middle one under the bottom one
TOP_SIDE, MIDDLE_SIDE, BOTTOM_SIDE = 12.4, 5.7, 5.0
TOP_MIM = (23.6, BAND_Y + 0.6)
MIDDLE_MIM = (39.45, BAND_Y + 0.6)
BOTTOM_MIM = (39.45, BAND_Y + 8.1)
VSENSE_JUNCTION = (37.3, VSENSE_TRACK)
LOWER_JUNCTION = (46.6, LOWER_TRACK)
GROUND_STRAP_X = 47.9

# hv PMOS group over the hv NMOS group, four mirror rows between dummies and the ready row
PMOS_X = 50.5               # left dummy
HV_UNIT = 5.68              # one unit's active
HV_PITCH = 5.38             # series units share their inner diffusion
HV_GAP = 0.32               # Activ between a dummy and its row, so that their pSD merges
HV_ROW = 1.36               # rows share their gate columns, their poly just touching
STACK_X = PMOS_X + HV_UNIT + HV_GAP
RIGHT_DUMMY_X = STACK_X + 3 * HV_PITCH + HV_UNIT + HV_GAP
REF_Y = 111.3
REF_ROWS = [REF_Y + row * HV_ROW for row in range(4)]
REF_TOP = REF_ROWS[-1] + 1.0
READY_Y = REF_ROWS[-1] + HV_ROW + 0.24   # its poly 0.24 um clear of the dummies' gate columns (Gat.b)
PMOS_RAIL_Y = READY_Y + 2.2
NMOS_X = 63.0
NMOS_PITCH = 10.38
SENSE_Y = 104.2
DIODE_Y = SENSE_Y + 1.8
DIODE_RETURN_X = 90.0

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(bottom, top, x, y):
    """A via stack with pads on the layers it passes, which alone would be under their minimum area."""
    via(bottom, top, x, y)
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        box(layer, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def gate_contact(x, y):
    """A poly contact with a Metal1 pad of the minimum area."""
    via("GatPoly", "Metal1", x, y)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def hv_strip(boundary):
    """The Metal1 strip between two series units, counted from the mirror stacks' vstore end."""
    return STACK_X + boundary * HV_PITCH + 0.15


def nmos_strip(boundary):
    return NMOS_X + boundary * NMOS_PITCH + 0.15


def lv_well(x, y, dummy=False):
    """Four lv units in series in one n-well, gates upright, rows to the right, tap under the first row.

    Drawn in the units' own frame, u along the gate and v across the rows, set upright at (x, y).
    The first row's lower end is the source and well, the last row's lower end the drain and gate.
    A dummy has every terminal on one net."""

    def part(layer, u1, v1, u2, v2):
        box(layer, x - v1, y + u1, x - v2, y + u2)

    for row in range(4):
        place("pmos", {"w": "0.15u", "l": "10u", "ng": "1"}, x + row * LV_ROW, y, rotation=90)
    place("ntap1", {"w": "1u", "l": "1u"}, x - 0.3, y - 1.3)
    near, far = 0.07, LV_LENGTH - 0.23

    # series joins, or every end together in a dummy
    if dummy:
        part("Metal1", near, -3 * LV_ROW + 0.02, near + 0.16, 0.28)
        part("Metal1", far, -3 * LV_ROW - 0.4, far + 0.16, 0.28)
        part("Metal1", near, -1.865, far + 0.16, -1.705)
    else:
        for upper, end in ((0, far), (1, near), (2, far)):
            part("Metal1", end, -(upper + 1) * LV_ROW + 0.02, end + 0.16, -upper * LV_ROW + 0.28)

    # source to tap
    part("Metal1", -0.38, 0.02, near + 0.16, 0.28)

    # gate beside the last row, to the drain
    via("GatPoly", "Metal1", x + 1.785, y + 0.52)
    part("Metal1", near, -1.865, 0.65, -1.705)
    part("Metal1", near, -1.865, near + 0.16, -3 * LV_ROW + 0.1)


def mim(origin, side):
    x, y = origin
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    drawing.no_fill(x - 1.0, y - 1.0, x + side + 1.0, y + side + 1.0)


# PTAT resistor, upper section from vref, lower section on to diode
# Every other unit is flipped, so that each starts where the one before ends, the first at the top.
unit_parameters = {"w": "0.5u", "l": f"{UNIT_LENGTH}u", "b": str(UNIT_BENDS)}
for unit in range(UNITS):
    if unit % 2 == 0:
        place("rhigh", unit_parameters, unit * UNIT_PITCH, FIELD_TOP, mirror=True)
    else:
        place("rhigh", unit_parameters, unit * UNIT_PITCH, FIELD_BOTTOM)

# joins alternately at the bottom and the top
for unit in range(UNITS - 1):
    y = HEAD_BOTTOM if unit % 2 == 0 else HEAD_TOP
    x = (unit + 1) * UNIT_PITCH - LEG_PITCH
    box("Metal1", x + 0.02, y - 0.13, x + LEG_PITCH + 0.48, y + 0.13)

# divider wells
for index, well in enumerate(["dummy", "top", "middle", "bottom", "dummy"]):
    lv_well(DIVIDER_X + index * WELL_PITCH, DIVIDER_Y, dummy=well == "dummy")

# drain of each well to the source of the next, so the left dummy sits on vstore and the right one on gnd,
# and each node down to its track
gaps = [DIVIDER_X + index * WELL_PITCH + 2.95 for index in range(4)]
for x, track in zip(gaps, [VSTORE_TRACK, VSENSE_TRACK, LOWER_TRACK, GROUND_TRACK]):
    box("Metal1", x - 1.2, DIVIDER_Y + 0.07, x + 1.6, DIVIDER_Y + 0.23)
    via("Metal1", "Metal2", x, DIVIDER_Y + 0.15)
    box("Metal2", x - 0.145, track, x + 0.145, DIVIDER_Y + 0.15)
    via("Metal2", "Metal3", x, track)
label("Metal2", "vsense", gaps[1], BAND_Y)

# capacitors
mim(TOP_MIM, TOP_SIDE)
mim(MIDDLE_MIM, MIDDLE_SIDE)
mim(BOTTOM_MIM, BOTTOM_SIDE)

# vsense and lower along their tracks to the capacitors
box("Metal3", gaps[1], VSENSE_TRACK - 0.15, VSENSE_JUNCTION[0], VSENSE_TRACK + 0.15)
box("Metal3", gaps[2], LOWER_TRACK - 0.15, LOWER_JUNCTION[0], LOWER_TRACK + 0.15)

# vstore to the top capacitor's bottom plate
tab_x = TOP_MIM[0]
stack("Metal3", "Metal5", tab_x, VSTORE_TRACK)
box("Metal5", tab_x - 0.3, VSTORE_TRACK - 0.3, tab_x + 0.3, TOP_MIM[1])

# vsense junction: the top capacitor's top plate, the middle capacitor's bottom plate
junction_x, junction_y = VSENSE_JUNCTION
stack("Metal3", "TopMetal1", junction_x, junction_y)
top_plate_right = TOP_MIM[0] + TOP_SIDE - 0.53
box("TopMetal1", top_plate_right - 1.64, junction_y - 0.82, junction_x, junction_y + 0.82)
box("TopMetal1", top_plate_right - 1.64, junction_y - 0.82, top_plate_right + 0.5, TOP_MIM[1] + 1.5)
box("Metal5", junction_x - 0.31, junction_y - 0.31, MIDDLE_MIM[0], junction_y + 0.31)
box("Metal5", junction_x - 0.31, junction_y - 0.31, MIDDLE_MIM[0], MIDDLE_MIM[1])

# lower: both top plates, down to its track
lower_x, lower_y = LOWER_JUNCTION
stack("Metal3", "TopMetal1", lower_x, lower_y)
middle_plate_right = MIDDLE_MIM[0] + MIDDLE_SIDE - 0.33
box("TopMetal1", middle_plate_right - 1.0, lower_y - 0.82, lower_x + 0.82, MIDDLE_MIM[1] + 2.14)
box("TopMetal1", MIDDLE_MIM[0] + 0.5, MIDDLE_MIM[1] + MIDDLE_SIDE - 1.0, BOTTOM_MIM[0] + 4.5, BOTTOM_MIM[1] + 1.0)

# gnd: the bottom capacitor's bottom plate down the side to the rail
bottom_plate_right = BOTTOM_MIM[0] + BOTTOM_SIDE + 0.6
box("Metal5", bottom_plate_right - 1.0, BOTTOM_MIM[1], GROUND_STRAP_X + 0.3, BOTTOM_MIM[1] + 2.0)
box("Metal5", GROUND_STRAP_X - 0.3, GROUND_TRACK - 0.3, GROUND_STRAP_X + 0.3, BOTTOM_MIM[1] + 2.0)
stack("Metal3", "Metal5", GROUND_STRAP_X, GROUND_TRACK)

# hv PMOS rows
# Each mirror row is one series stack from vstore at the left to vref at the right, REF1 to REF4
# in the bottom row, so each column holds one unit of each stack. The ready row runs MP_SENSE
# from starved to vstore over the left dummies, then the ready stack from vstore to ready.
hv_unit = {"w": "1u", "l": "5u", "ng": "1"}
for row_y in REF_ROWS:
    for x in [PMOS_X, RIGHT_DUMMY_X] + [STACK_X + unit * HV_PITCH for unit in range(4)]:
        place("pmosHV", hv_unit, x, row_y)
for unit in range(-1, 4):
    place("pmosHV", hv_unit, STACK_X + unit * HV_PITCH, READY_Y)
taps = (PMOS_X - 1.4, RIGHT_DUMMY_X + HV_UNIT + 0.4)
for tap_x in taps:
    place("ntap1", {"w": "1u", "l": f"{READY_Y + 1.0 - REF_Y:.2f}u"}, tap_x, REF_Y)
pmos_left, pmos_right = taps[0] - 0.62, taps[1] + 1.62
box("NWell", pmos_left, REF_Y - 0.62, pmos_right, READY_Y + 1.62)
box("ThickGateOx", pmos_left, DIODE_Y + 4.4, pmos_right, READY_Y + 1.62)   # one oxide with the NMOS group's (TGO.e)

# pbias: one poly bar over the ready row, its gate columns down through the mirror rows
box("GatPoly", hv_strip(-1) + 0.19, READY_Y + 1.18, hv_strip(3) + 5.19, READY_Y + 1.48)
for unit in range(4):
    box("GatPoly", hv_strip(unit) + 0.19, REF_TOP + 0.17, hv_strip(unit) + 5.19, READY_Y - 0.17)
pbias_x = STACK_X + 2 * HV_PITCH + 2.5
gate_contact(pbias_x, READY_Y + 1.33)
stack("Metal1", "Metal3", pbias_x, READY_Y + 1.33)
box("Metal3", pbias_x - 0.145, READY_Y + 1.33, pbias_x + 0.145, PMOS_RAIL_Y + 0.8)
label("Metal3", "pbias", pbias_x, PMOS_RAIL_Y + 0.6)

# nbias passes the block by
box("Metal3", pbias_x + 1.0, PMOS_RAIL_Y, pbias_x + 1.3, PMOS_RAIL_Y + 0.8)
label("Metal3", "nbias", pbias_x + 1.15, PMOS_RAIL_Y + 0.6)

# dummies: both strips through the rows, the gate column contacted under them on one bar
for dummy_x in (PMOS_X, RIGHT_DUMMY_X):
    box("GatPoly", dummy_x + 0.34, REF_Y - 0.48, dummy_x + 5.34, REF_Y - 0.18)
    gate_contact(dummy_x + 2.84, REF_Y - 0.33)
    for strip in (dummy_x + 0.15, dummy_x + 5.53):
        box("Metal1", strip - 0.08, REF_Y - 0.41, strip + 0.08, REF_TOP)
    box("Metal1", dummy_x + 0.07, REF_Y - 0.41, dummy_x + 5.61, REF_Y - 0.25)

# vstore: the stacks' sources through all rows, the dummies, both taps, and down to the track
box("Metal1", hv_strip(0) - 0.08, REF_Y - 0.41, hv_strip(0) + 0.08, READY_Y + 1.0)
box("Metal1", PMOS_X + 5.45, REF_Y - 0.41, hv_strip(0) + 0.08, REF_Y - 0.25)
for row_y in REF_ROWS:
    box("Metal1", taps[0] + 0.5, row_y + 0.35, PMOS_X + 0.23, row_y + 0.65)
    box("Metal1", RIGHT_DUMMY_X + 5.45, row_y + 0.35, taps[1] + 0.5, row_y + 0.65)
for tap_x in taps:
    box("Metal1", tap_x + 0.08, READY_Y + 0.5, tap_x + 0.92, PMOS_RAIL_Y + 0.1)
    via("Metal1", "Metal2", tap_x + 0.5, PMOS_RAIL_Y)
box("Metal2", taps[0] + 0.3, PMOS_RAIL_Y - 0.1, taps[1] + 0.7, PMOS_RAIL_Y + 0.1)
vstore_x = taps[0] + 0.5
stack("Metal1", "Metal3", vstore_x, REF_Y + 0.3)
box("Metal3", gaps[0], VSTORE_TRACK - 0.15, vstore_x + 0.145, VSTORE_TRACK + 0.15)
box("Metal3", vstore_x - 0.145, VSTORE_TRACK, vstore_x + 0.145, REF_Y + 0.3)
label("Metal3", "vstore", vstore_x, BAND_Y)

# vref: the stacks' drains through the mirror rows, down on Metal4 past the NMOS group to the field's first segment
vref_x = hv_strip(4)
box("Metal1", vref_x - 0.08, REF_Y, vref_x + 0.08, REF_TOP)
stack("Metal1", "Metal4", vref_x, REF_Y + 0.5)
box("Metal4", vref_x - 0.15, VREF_TRACK - 0.15, vref_x + 0.15, REF_Y + 0.5)
box("Metal4", 0.1, VREF_TRACK - 0.15, vref_x + 0.15, VREF_TRACK + 0.15)
box("Metal4", 0.1, HEAD_TOP, 0.4, VREF_TRACK)
stack("Metal1", "Metal4", 0.25, HEAD_TOP)
label("Metal4", "vref", vref_x, BAND_Y + 2.0)

# starved: MP_SENSE's drain over on Metal4 to MN_SENSE2's drain and MN_READY's gate
stack("Metal1", "Metal4", hv_strip(-1), READY_Y + 0.5)
box("Metal4", hv_strip(-1), READY_Y + 0.35, nmos_strip(2) + 0.15, READY_Y + 0.65)
box("Metal4", nmos_strip(2) - 0.15, SENSE_Y + 0.5, nmos_strip(2) + 0.15, READY_Y + 0.65)
stack("Metal1", "Metal4", nmos_strip(2), SENSE_Y + 0.5)

# hv NMOS rows
for unit in range(2):
    place("nmosHV", {"w": "1u", "l": "10u", "ng": "1"}, NMOS_X + unit * NMOS_PITCH, SENSE_Y)
    place("nmosHV", {"w": "4u", "l": "10u", "ng": "1"}, NMOS_X + unit * NMOS_PITCH, DIODE_Y)
ready_device_x = NMOS_X + 2 * NMOS_PITCH + 0.3 + 0.5
bleed_x = ready_device_x + 1.68 + 0.51
place("nmosHV", {"w": "1u", "l": "1u", "ng": "1"}, ready_device_x, SENSE_Y)
place("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}, bleed_x, SENSE_Y)

# substrate ties, left of the rows and under the ready devices
place("ptap1", {"w": "0.5u", "l": f"{DIODE_Y + 4.0 - SENSE_Y:.1f}u"}, NMOS_X - 1.9, SENSE_Y)
for row_y in (SENSE_Y + 0.5, DIODE_Y + 2.0):
    box("Metal1", NMOS_X - 1.73, row_y - 0.15, nmos_strip(0) + 0.08, row_y + 0.15)
box("Metal1", nmos_strip(0) - 0.08, SENSE_Y + 0.5, nmos_strip(0) + 0.08, DIODE_Y + 0.5)
stack("Metal1", "Metal3", NMOS_X - 1.65, SENSE_Y + 0.3)
box("Metal3", NMOS_X - 1.795, GROUND_TRACK, NMOS_X - 1.505, SENSE_Y + 0.3)
tie_x = ready_device_x + 1.9
place("ptap1", {"w": "0.5u", "l": "1u"}, tie_x - 0.25, SENSE_Y - 1.8)
stack("Metal1", "Metal3", tie_x, SENSE_Y - 1.3)
box("Metal3", tie_x - 0.145, GROUND_TRACK, tie_x + 0.145, SENSE_Y - 1.3)

# sense: the bar under the sense pair, from the junction of the field's two sections
sense_x = NMOS_X + 5.0
box("GatPoly", NMOS_X + 0.34, SENSE_Y - 0.48, NMOS_X + NMOS_PITCH + 10.34, SENSE_Y - 0.18)
gate_contact(sense_x, SENSE_Y - 0.33)
via("Metal1", "Metal2", sense_x, SENSE_Y - 0.33)
junction_x = UPPER_UNITS * UNIT_PITCH - LEG_PITCH + 0.59
via("Metal1", "Metal2", junction_x, HEAD_TOP)
box("Metal2", junction_x - 0.145, HEAD_TOP, junction_x + 0.145, SENSE_TRACK + 0.1)
box("Metal2", junction_x - 0.145, SENSE_TRACK - 0.1, sense_x + 0.145, SENSE_TRACK + 0.1)
box("Metal2", sense_x - 0.145, SENSE_TRACK - 0.1, sense_x + 0.145, SENSE_Y - 0.33)

# diode: the bar over the diode pair, to its drain, and down to the top of the field's last unit
box("GatPoly", NMOS_X + 0.34, DIODE_Y + 4.18, NMOS_X + NMOS_PITCH + 10.34, DIODE_Y + 4.48)
via("GatPoly", "Metal1", nmos_strip(2) - 0.5, DIODE_Y + 4.33)
box("Metal1", nmos_strip(2) - 0.63, DIODE_Y + 4.25, nmos_strip(2) + 0.08, DIODE_Y + 4.41)
box("Metal1", nmos_strip(2) - 0.08, DIODE_Y + 3.9, nmos_strip(2) + 0.08, DIODE_Y + 4.41)
via("Metal1", "Metal2", nmos_strip(2), DIODE_Y + 2.0)
box("Metal2", nmos_strip(2), DIODE_Y + 1.9, DIODE_RETURN_X + 0.145, DIODE_Y + 2.1)
box("Metal2", DIODE_RETURN_X - 0.145, HEAD_TOP - 0.1, DIODE_RETURN_X + 0.145, DIODE_Y + 2.1)
last_x = UNITS * UNIT_PITCH - LEG_PITCH + 0.25
via("Metal1", "Metal2", last_x, HEAD_TOP)
box("Metal2", last_x, HEAD_TOP - 0.1, DIODE_RETURN_X, HEAD_TOP + 0.1)

# MN_SENSE2's drain to MN_READY's gate, under MN_READY's ready strip
ready_gate_x = ready_device_x + 0.84
via("GatPoly", "Metal1", ready_gate_x, SENSE_Y - 0.33)
box("Metal1", nmos_strip(2) - 0.08, SENSE_Y - 0.41, ready_gate_x + 0.13, SENSE_Y - 0.25)
box("Metal1", nmos_strip(2) - 0.08, SENSE_Y - 0.41, nmos_strip(2) + 0.08, SENSE_Y + 0.1)

# ready: MN_READY's left strip and MN_BLEED's right strip, and up to the ready chain's drain
ready_left, ready_right = ready_device_x + 0.15, bleed_x + 0.98
for strip in (ready_left, ready_right):
    via("Metal1", "Metal2", strip, SENSE_Y + 0.5)
box("Metal2", ready_left, SENSE_Y + 0.4, ready_right, SENSE_Y + 0.6)
via("Metal2", "Metal3", ready_right, SENSE_Y + 0.5)
stack("Metal1", "Metal3", hv_strip(4), READY_Y + 0.5)
box("Metal3", hv_strip(4), READY_Y + 0.35, ready_right + 0.145, READY_Y + 0.65)
box("Metal3", ready_right - 0.145, SENSE_Y + 0.5, ready_right + 0.145, READY_Y + 0.65)
label("Metal3", "ready", ready_right, READY_Y + 0.5)

# gnd of the ready devices: MN_READY's right strip, MN_BLEED's left strip and gate, the tie
bleed_gate_x = bleed_x + 0.565
via("GatPoly", "Metal1", bleed_gate_x, SENSE_Y - 0.33)
box("Metal1", ready_device_x + 1.45, SENSE_Y - 0.41, bleed_gate_x + 0.13, SENSE_Y - 0.25)
for strip in (ready_device_x + 1.53, bleed_x + 0.15):
    box("Metal1", strip - 0.08, SENSE_Y - 0.41, strip + 0.08, SENSE_Y + 0.1)
box("Metal1", tie_x - 0.08, SENSE_Y - 1.3, tie_x + 0.08, SENSE_Y - 0.25)

# gnd rail along the field's top
box("Metal3", 0.0, GROUND_TRACK - 0.15, DIODE_RETURN_X - 1.0, GROUND_TRACK + 0.15)
label("Metal3", "gnd", 5.0, GROUND_TRACK)

output = globals().get("output", "build/threshold.gds")
drawing.write(output)
