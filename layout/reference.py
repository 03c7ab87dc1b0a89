import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Drawing

drawing = Drawing("reference", markers=globals().get("markers") == "1")
box, via, place, label = drawing.box, drawing.via, drawing.place, drawing.label

# start-up pull-up gates
PULLUP_GATE = "gnd"

GAP = 0.32              # Activ between neighbours in a row, so their pSD merges
TAP_GAP = 0.8           # Activ from an n-well tie to its neighbours, the buried layer 0.56 um off them
WELL_GAP = 1.5          # Activ from the start-up PMOS to the start-up NMOS, over twice NW.d1
TRACK = 0.6             # Metal2 track pitch in the channels
RISER = 0.8             # Metal3 riser pitch at the left edge
UNITS = 8               # ptat resistor, identical bent units in series
UNIT_LENGTH = 83.32     # one leg, as the kit's model counts it
UNIT_BENDS = 4
LEG_PITCH = 0.68        # the kit's own poly space of 0.18 um between legs
UNIT_PITCH = (UNIT_BENDS + 1) * LEG_PITCH

# The PCell shortens the legs of a bent unit and pushes its heads out past the bends, so a unit
# turned one way and one turned the other share their extent with origins 84.46 um apart.
UNIT_SPAN = 84.46
UNIT_LEFT = -0.68       # left heads under the source riser, so that the field ends with the tie

# Metal2 tracks of each channel, bottom to top
NMOS_TRACKS = ["gnd", "nbias", "source", "pbias"]
STARTUP_TRACKS = ["pbias", "gnd", "kick", "gate", "vstore"]
GATE_TRACKS = ["kick", "nbias", "gate", "gnd", "vstore", "pbias"]
PMOS_TRACKS = ["pbias", "nbias", "vstore"]

# rows and channels, bottom to top
RESISTOR_Y = 0.0
TAP_Y = RESISTOR_Y + UNITS * UNIT_PITCH - LEG_PITCH + 1.2     # pSD 0.31 um off the EXTBlock (EXTB.c)
NMOS_Y = TAP_Y + 1.4
NMOS_CHANNEL_Y = NMOS_Y + 1.55
UPPER_NMOS_Y = NMOS_CHANNEL_Y + TRACK * len(NMOS_TRACKS) + 0.35     # its gate line clear of the tracks
UPPER_NMOS_CHANNEL_Y = UPPER_NMOS_Y + 1.55
STARTUP_CHANNEL_Y = UPPER_NMOS_CHANNEL_Y + TRACK * len(NMOS_TRACKS)
STARTUP_Y = STARTUP_CHANNEL_Y + TRACK * len(STARTUP_TRACKS) - 0.05
GATE_CHANNEL_Y = STARTUP_Y + 2.95                               # over the bleed device's gate
PMOS_CHANNEL_Y = GATE_CHANNEL_Y + TRACK * len(GATE_TRACKS)
PMOS_Y = PMOS_CHANNEL_Y + TRACK * len(PMOS_TRACKS) - 0.05
UPPER_PMOS_CHANNEL_Y = PMOS_Y + 1.95                              # over the lower row's gate line
UPPER_PMOS_Y = UPPER_PMOS_CHANNEL_Y + TRACK * len(PMOS_TRACKS) - 0.05
RISERS = ["source", "gnd", "nbias", "pbias", "vstore", "gate", "kick"]
LEFT = -1.0 - RISER * len(RISERS)
RIGHT = 108.38


def tracks(bottom, nets):
    return {net: bottom + TRACK * index for index, net in enumerate(nets)}


nmos_channel = tracks(NMOS_CHANNEL_Y, NMOS_TRACKS)
upper_nmos_channel = tracks(UPPER_NMOS_CHANNEL_Y, NMOS_TRACKS)
startup_channel = tracks(STARTUP_CHANNEL_Y, STARTUP_TRACKS)
gate_channel = tracks(GATE_CHANNEL_Y, GATE_TRACKS)
pmos_channel = tracks(PMOS_CHANNEL_Y, PMOS_TRACKS)
upper_pmos_channel = tracks(UPPER_PMOS_CHANNEL_Y, PMOS_TRACKS)
CHANNELS = [
    nmos_channel, upper_nmos_channel, startup_channel, gate_channel, pmos_channel, upper_pmos_channel,
]


def stack(first, last, inner, gate):
    """The four units of a series stack from its first net to its last, left to right."""
    nets = [first] + [f"{inner}{step}" for step in (1, 2, 3)] + [last]
    return [(left, right, gate) for left, right in zip(nets, nets[1:])]


def pair(count):
    """Single units of the nmos pair, turned alternately so that neighbours share their strips."""
    turns = [("source", "pbias", "nbias"), ("pbias", "source", "nbias")]
    return [turns[index % 2] for index in range(count)]


# mirror rows, left strip, right strip and gate of each unit, dummies at both ends
# Each row is symmetric about its middle and holds its two kinds in equal numbers, so the
# diode and output stacks of the pmos rows, and the diode stacks and pair units of the nmos
# rows, share one centroid.
PMOS_DUMMY = [("vstore", "vstore", "vstore")]
PMOS_ROWS = [
    PMOS_DUMMY
    + stack("vstore", "pbias", "pdiode1_", "pbias") + stack("nbias", "vstore", "pout1_", "pbias")
    + stack("vstore", "nbias", "pout2_", "pbias") + stack("pbias", "vstore", "pdiode2_", "pbias")
    + PMOS_DUMMY,
    PMOS_DUMMY
    + stack("vstore", "nbias", "pout3_", "pbias") + stack("pbias", "vstore", "pdiode3_", "pbias")
    + stack("vstore", "pbias", "pdiode4_", "pbias") + stack("nbias", "vstore", "pout4_", "pbias")
    + PMOS_DUMMY,
]
NMOS_DUMMY = [("gnd", "gnd", "gnd")]
NMOS_ROWS = [
    NMOS_DUMMY
    + pair(2) + stack("gnd", "nbias", f"ndiode{first}_", "nbias")
    + pair(4) + stack("nbias", "gnd", f"ndiode{first + 1}_", "nbias")
    + pair(2) + NMOS_DUMMY
    for first in (1, 3)
]

# start-up row, kind, w, l, left strip, right strip and gate
# The n-well ties stand at both ends of the pull-ups, so that no PMOS lies 20 um from one (LU.a).
STARTUP_UNITS = [
    ("ntap1",),
    ("pmosHV", 0.5, 1.0, "kick", "pullup", "gate"),
    ("pmosHV", 0.5, 10.0, "pullup", "pullup1", PULLUP_GATE),
    ("pmosHV", 0.5, 10.0, "pullup1", "vstore", PULLUP_GATE),
    ("ntap1",),
    ("pmosHV", 1.0, 5.0, "vstore", "gate", "pbias"),
    ("nmosHV", 2.0, 0.45, "gate", "gnd", "gnd"),
    ("nmosHV", 0.5, 5.0, "gnd", "pbias", "kick"),
    ("nmosHV", 1.0, 5.0, "kick", "gnd", "nbias"),
    ("nmosHV", 1.0, 5.0, "gnd", "kick", "nbias"),
]


def riser_x(net):
    return -1.0 - RISER * RISERS.index(net)


def row(units, x, y):
    """Places a row of single-finger devices and n-well ties left to right, returns
    (x, w, l, left, right, gate) of each device and the left edge of each tie."""
    devices, taps = [], []
    kind = units[0][0]
    for index, unit in enumerate(units):
        if index and "ntap1" in (kind, unit[0]):
            x += TAP_GAP - GAP
        elif unit[0] != kind:
            x += WELL_GAP - GAP
        kind = unit[0]
        if kind == "ntap1":
            place("ntap1", {"w": "1u", "l": "1u"}, x, y)
            taps.append(x)
            x += 1.0 + GAP
            continue
        w, l = unit[1], unit[2]
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
        devices.append((x,) + unit[1:])
        x += l + 0.68 + GAP
    return devices, taps


def strips(unit):
    x, w, l, left, right, gate = unit
    return [(x + 0.15, left), (x + l + 0.53, right)]


def right_edge(unit):
    return unit[0] + unit[2] + 0.68


def jumpers(units, y):
    """Joins neighbouring strips of one net just over the row's bottom edge."""
    for this, after in zip(units, units[1:]):
        (x1, net1), (x2, net2) = strips(this)[1], strips(after)[0]
        if net1 == net2:
            middle = y + min(this[1], after[1]) / 2
            box("Metal1", x1 - 0.08, middle - 0.13, x2 + 0.08, middle + 0.13)


reach = {}


def stub(x, y_from, y_track):
    """A Metal1 strip from a device down or up to a track, remembering how far the track must run."""
    box("Metal1", x - 0.08, min(y_from, y_track), x + 0.08, max(y_from, y_track))
    via("Metal1", "Metal2", x, y_track)
    reach[y_track] = max(reach.get(y_track, x), x)


def landing(x, y):
    """A Metal1 to Metal3 via with enough Metal2 between for M2.d."""
    via("Metal1", "Metal3", x, y)
    box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stubs(units, y_from, channel):
    for unit in units:
        for x, net in strips(unit):
            if net in channel:
                stub(x, y_from, channel[net])


def gate_contact(x, edge, up):
    """A poly tab off the gate's end at edge, with its contact and Metal1 pad, returns the pad's middle."""
    sign = 1 if up else -1
    middle = edge + sign * 0.35
    box("GatPoly", x - 0.18, edge + sign * 0.18, x + 0.18, edge + sign * 0.52)
    box("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    box("Metal1", x - 0.13, middle - 0.13, x + 0.13, middle + 0.13)
    return middle


def gate_lines(units, y, up):
    """Gate contacts of a mirror row joined by a Metal1 line for each run of one gate net, with the
    strips of that net drawn out to the line."""
    runs = []
    for unit in units:
        if runs and runs[-1][-1][5] == unit[5]:
            runs[-1].append(unit)
        else:
            runs.append([unit])
    for run in runs:
        edges = []
        for x, w, l, left, right, gate in run:
            edge = y + w if up else y
            middle = gate_contact(x + 0.34 + l / 2, edge, up)
            edges += [x + 0.34 + l / 2 - 0.13, x + 0.34 + l / 2 + 0.13]
            for strip, net in strips((x, w, l, left, right, gate)):
                if net == gate:
                    box("Metal1", strip - 0.08, edge, strip + 0.08, middle)
                    edges += [strip - 0.08, strip + 0.08]
        box("Metal1", min(edges), middle - 0.13, max(edges), middle + 0.13)


# pmos mirror rows, the n-well tie along their top
for units, y, channel in zip(PMOS_ROWS, (PMOS_Y, UPPER_PMOS_Y), (pmos_channel, upper_pmos_channel)):
    pmos, _ = row([("pmosHV", 1.0, 5.0) + unit for unit in units], 1.0, y)
    jumpers(pmos, y)
    stubs(pmos, y + 0.1, channel)
    gate_lines(pmos, y, up=True)
tie_end = right_edge(pmos[-1]) + 0.5
place("ntap1", {"w": f"{tie_end:.2f}u", "l": "1u"}, 0.0, UPPER_PMOS_Y + 1.9)
stub(0.3, UPPER_PMOS_Y + 2.4, upper_pmos_channel["vstore"])
box("NWell", -0.62, PMOS_Y - 0.62, tie_end + 0.62, UPPER_PMOS_Y + 3.52)
box("ThickGateOx", -0.62, PMOS_Y - 0.62, tie_end + 0.62, UPPER_PMOS_Y + 3.52)

# start-up row
startup, taps = row(STARTUP_UNITS, 0.0, STARTUP_Y)
for x in taps:
    stub(x + 0.5, STARTUP_Y + 0.5, startup_channel["vstore"])
sense = startup[3]      # the last device in the well
box("NWell", -0.62, STARTUP_Y - 0.62, right_edge(sense) + 0.62, STARTUP_Y + 1.62)
box("ThickGateOx", -0.62, STARTUP_Y - 0.62, right_edge(startup[-1]) + 0.62, STARTUP_Y + 2.86)
jumpers(startup, STARTUP_Y)
stubs(startup, STARTUP_Y + 0.1, startup_channel)
for x, w, l, left, right, gate in startup:
    middle = gate_contact(x + 0.34 + l / 2, STARTUP_Y + w, up=True)
    stub(x + 0.34 + l / 2, middle, gate_channel[gate])

# nmos mirror rows
for units, y, channel in zip(NMOS_ROWS, (NMOS_Y, UPPER_NMOS_Y), (nmos_channel, upper_nmos_channel)):
    nmos, _ = row([("nmosHV", 1.0, 5.0) + unit for unit in units], 0.0, y)
    jumpers(nmos, y)
    stubs(nmos, y + 0.9, channel)
    gate_lines(nmos, y, up=False)
box("ThickGateOx", -0.27, NMOS_Y - 0.62, right_edge(nmos[-1]) + 0.27, UPPER_NMOS_Y + 1.27)

# substrate tie under the nmos rows
place("ptap1", {"w": f"{RIGHT - LEFT:.2f}u", "l": "0.5u"}, LEFT, TAP_Y)

# ptat resistor, turned so that its legs run left to right
# Units turn alternately, so that each ends just below the next one's start, and the even chain
# lands on the left, gnd at the top beside the tie, source at the bottom.
unit = {"w": "0.5u", "l": f"{UNIT_LENGTH}u", "b": str(UNIT_BENDS)}
for index in range(UNITS):
    y = RESISTOR_Y + index * UNIT_PITCH
    if index % 2 == 0:
        place("rhigh", unit, UNIT_LEFT, y, rotation=90, mirror=True)
    else:
        place("rhigh", unit, UNIT_LEFT + UNIT_SPAN, y, rotation=90)

# jumpers between units
for index in range(UNITS - 1):
    y = RESISTOR_Y + (index + 1) * UNIT_PITCH - LEG_PITCH
    x = UNIT_LEFT + UNIT_SPAN + 0.15 if index % 2 == 0 else UNIT_LEFT - 0.41
    box("Metal1", x, y + 0.02, x + 0.26, y + LEG_PITCH + 0.48)

# ends to the tie and the source riser
top = RESISTOR_Y + UNITS * UNIT_PITCH - LEG_PITCH
box("Metal1", UNIT_LEFT - 0.41, top + 0.02, UNIT_LEFT - 0.15, TAP_Y + 0.38)
box("Metal1", riser_x("source") - 0.145, RESISTOR_Y + 0.1, UNIT_LEFT - 0.15, RESISTOR_Y + 0.4)

# tracks from the risers to their last stub, the unused ones left out
ends = {"source": [RESISTOR_Y + 0.25], "gnd": [TAP_Y + 0.25]}
for placed in CHANNELS:
    for net, y in placed.items():
        if y in reach:
            box("Metal2", riser_x(net) - 0.2, y - 0.15, reach[y] + 0.2, y + 0.15)
            via("Metal2", "Metal3", riser_x(net), y)
            ends.setdefault(net, []).append(y)

# risers at the left edge, the ports labelled on them
landing(riser_x("source"), RESISTOR_Y + 0.25)
landing(riser_x("gnd"), TAP_Y + 0.25)
for net in RISERS:
    ys = ends[net]
    box("Metal3", riser_x(net) - 0.15, min(ys) - 0.1, riser_x(net) + 0.15, max(ys) + 0.1)
    if net in ("vstore", "gnd", "pbias", "nbias"):
        label("Metal3", net, riser_x(net), max(ys))

output = globals().get("output", "build/reference.gds")
drawing.write(output)
