import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass, replace

from scipy import optimize, special

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY
INDUCTOR_Q = 40.0
SOURCE_RESISTANCE = 50.0
HELD_VOLTAGE = 1.2
REFERENCE_CURRENT = 150e-9
REQUIRED_CURRENT = 150e-9

# SG13G2 Process Specification, section 2.12 (MIM capacitor)
MIM_AREA_CAPACITANCE = 1.5e-3
MIM_PERIMETER_CAPACITANCE = 40e-12

# SG13G2 Layout Rules, MIM rules MIM.a, MIM.c and MIM.f
MIM_MIN_WIDTH = 1.14e-6
MIM_METAL5_ENCLOSURE = 0.6e-6

# SG13G2 Magic extraction rules, metal5 area and perimeter capacitance to substrate
METAL5_AREA_CAPACITANCE = 7.136e-6
METAL5_PERIMETER_CAPACITANCE = 27.527e-12

# a small TopMetal2-only pad, loaded by the benches
PAD_CAPACITANCE = 10e-15

# own estimate of the rf wire along the row of coupling capacitors
RF_WIRE_CAPACITANCE = 2e-15

# own estimate of the wire on one coupled node, placed as cparasitic in the netlist
NODE_ESTIMATE = 1.5e-15

# own simulation: junction, overlap and gate capacitance of the two diodes on one coupled node,
# fitted to ck_ff of the held bench at tt (37.4 fF with ten stages and Cc of 80 fF)
NODE_DEVICE = 1.856e-15

# Own simulation: a DC sweep of one diode-connected lv PMOS w=1u l=0.13u on the kit's model at each
# corner gives the drop at 150 nA and the slope factor from 150 nA to 1.5 uA. Diodes into a coupled
# node keep the n-well on the source, diodes into a hold node have it on the gate.
DIODE_WIDTH = 1e-6
DIODE_LENGTH = 0.13e-6

# Own simulation: a further drop per diode, fitted so that the held current at tt matches the held
# bench (164.1 nA with ten stages at 112.7 nH). It stands for reverse leakage and the charging loss
# of the diodes' own capacitance.
DROP_EXCESS = 0.0121

# Width scaling for the ceiling sweep. The diodes run in weak inversion, so at a given current the drop
# falls by n phiT ln(W / 1 um) and the device capacitance grows in proportion to W. The excess drop is
# held at its 1 um value. An lv n-well of a 1 um diode adds 2.9 fF to substrate (the multiplier's
# estimated loads), also scaled with W, and loads a coupled node only when its diode's well is tied there.
LV_WELL_CAPACITANCE = 2.9e-15


@dataclass(frozen=True)
class Corner:
    name: str
    temperature: float
    mim_scale: float
    parasitic_scale: float
    drop_well_on_gate: float
    slope_well_on_gate: float
    drop_well_on_source: float
    slope_well_on_source: float
    extra_load: float = 0.0


# MIM and cparasitic move by 10 % with the kit's cap_wcs and cap_bcs corner libraries
CORNERS = (
    Corner("tt", 27.0, 1.0, 1.0, 0.294, 1.35, 0.347, 1.56),
    Corner("ss_cold", 0.0, 1.1, 1.1, 0.384, 1.30, 0.449, 1.48),
    Corner("ff_hot", 70.0, 0.9, 0.9, 0.192, 1.34, 0.230, 1.59),
)


@dataclass(frozen=True)
class Design:
    stages: int
    coupling: float
    shunt: float
    width: float = DIODE_WIDTH
    tie: str = "source"

    def __post_init__(self):
        if self.tie not in ("source", "gate"):
            raise ValueError(f"well tie must be source or gate, not {self.tie!r}")
        if not self.width > 0:
            raise ValueError(f"diode width must be positive, not {self.width!r}")


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / ELEMENTARY_CHARGE


def power_from_dbm(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def antenna_voltage(ra, pa):
    # (11)
    return math.sqrt(8 * ra * pa)


def matching_impedance(rm, rin, ck, lm, omega=OMEGA):
    # (4)
    numerator = rm + rin - rin * ck * lm * omega ** 2 + 1j * omega * (lm + rm * rin * ck)
    return numerator / (1 + 1j * omega * rin * ck)


def matching_resistance(rm, rin, ck, omega=OMEGA):
    # (5)
    return (rm + rin + rm * rin ** 2 * ck ** 2 * omega ** 2) / (1 + rin ** 2 * ck ** 2 * omega ** 2)


def matching_reactance(rin, ck, lm, omega=OMEGA):
    # (6)
    return (lm * (omega + rin ** 2 * ck ** 2 * omega ** 3) - rin ** 2 * ck * omega) / (
        1 + rin ** 2 * ck ** 2 * omega ** 2)


def matching_inductance_reactive(rin, ck, xa, omega=OMEGA):
    # (9)
    return (rin ** 2 * ck * omega + xa * (1 + rin ** 2 * ck ** 2 * omega ** 2)) / (
        omega + rin ** 2 * ck ** 2 * omega ** 3)


def matching_inductance(rin, ck, omega=OMEGA):
    # (10)
    return rin ** 2 * ck / (1 + rin ** 2 * ck ** 2 * omega ** 2)


def loaded_q(lm, ck, ra, re_zm):
    # (12)
    return math.sqrt(lm / ck) / (ra + re_zm)


def resonant_inductance(cin, omega=OMEGA):
    # (13)
    return 1 / (cin * omega ** 2)


def loaded_q_resonant(lm, cin, ra, rm, rin, omega=OMEGA):
    # (14)
    return math.sqrt(lm / cin) / (ra + rm + 1 / (rin * cin ** 2 * omega ** 2))


def boosted_voltage(ra, pa, lm, cin, rm, rin, omega=OMEGA):
    # (15)
    return math.sqrt(8 * ra * pa * lm / cin) / (ra + rm + 1 / (rin * cin ** 2 * omega ** 2))


def boosted_voltage_detuned(va, ra, lm, rm, rin, ck, omega=OMEGA):
    # (4) divided down to rf, which is (15) at resonance and holds off resonance too
    shunt = rin / (1 + 1j * omega * rin * ck)
    return abs(va * shunt / (ra + matching_impedance(rm, rin, ck, lm, omega)))


def rectification_efficiency(vin, phit):
    # (16), Kr
    if vin <= 0:
        return 0.0
    return 1 - (1 - math.exp(-vin / phit)) / math.expm1(vin / phit)


def characteristic_current(mobility, permittivity, width, thickness, length, slope, phit):
    # (16), I0
    vacuum = 8.8541878128e-12
    return 2 * mobility * permittivity * vacuum * width / (thickness * length) * slope * phit ** 2


def diode_drop(vth, slope, current, i0, phit):
    # (16), VD
    return vth / slope + phit * math.log(current / i0)


def multiplier_output(stages, cc, cs, kr, vin, vd, current, frequency=FREQUENCY):
    # (16)
    return (cc / (cc + cs) * kr * vin - vd) * stages - stages * current / (2 * (cc + cs) * frequency)


def diode_resistance(current, phit):
    # (17)
    return phit / current


def input_resistance_small_signal(stages, current, cc, cs, phit):
    # (18)
    return phit / (stages * current) * ((cc + cs) / cc) ** 2


def input_resistance(vin, stages, current, cc, cs):
    # (18) in its large-signal form, because the diodes conduct only near the crest
    return vin / (2 * stages * current) * (1 + cs / cc) ** 2


def input_capacitance(stages, cc, cs, cn):
    # (19)
    return stages / 2 * (cc * cs / (cc + cs) + cn)


def output_resistance(stages, cc, cs, current, phit, frequency=FREQUENCY):
    # (20)
    return (1 / (2 * (cc + cs) * frequency) + phit / current) * stages


def optimal_source_resistance(rm, rin, cin, omega=OMEGA):
    # (21)
    return rm + 1 / (rin * cin ** 2 * omega ** 2)


def crest_current(current, amplitude, slope, phit):
    # An exponential diode driven by a sine carries its average current in a short pulse at the
    # crest, so its drop is taken at the crest current, larger by 1/i0e(amplitude / (n phiT)).
    return current / special.i0e(max(amplitude, 0.0) / (slope * phit))


def characterised_drop(current, drop, slope, phit):
    return drop + slope * phit * math.log(current / REFERENCE_CURRENT)


def stage_drop(current, amplitude, corner, width=DIODE_WIDTH, tie="source"):
    # VD of (16) as the mean of the two diodes of a doubler, each at its crest current. The diode into
    # a hold node keeps its well on the gate. The diode into a coupled node has it on the tie given.
    phit = thermal_voltage(corner.temperature)
    coupled = {"source": (corner.drop_well_on_source, corner.slope_well_on_source),
               "gate": (corner.drop_well_on_gate, corner.slope_well_on_gate)}[tie]
    drops = []
    for drop, slope in ((corner.drop_well_on_gate, corner.slope_well_on_gate), coupled):
        crest = crest_current(current, amplitude, slope, phit) * DIODE_WIDTH / width
        drops.append(characterised_drop(crest, drop, slope, phit))
    return sum(drops) / len(drops) + DROP_EXCESS


def mim_capacitance(width, length, scale=1.0):
    return scale * MIM_AREA_CAPACITANCE * width * length + MIM_PERIMETER_CAPACITANCE * 2 * (width + length)


def mim_side(capacitance):
    # square MIM on a 10 nm grid
    side = (-4 * MIM_PERIMETER_CAPACITANCE + math.sqrt(
        16 * MIM_PERIMETER_CAPACITANCE ** 2 + 4 * MIM_AREA_CAPACITANCE * capacitance)) / (2 * MIM_AREA_CAPACITANCE)
    return max(MIM_MIN_WIDTH, round(side / 10e-9) * 10e-9)


def bottom_plate(side):
    plate = side + 2 * MIM_METAL5_ENCLOSURE
    return METAL5_AREA_CAPACITANCE * plate ** 2 + METAL5_PERIMETER_CAPACITANCE * 4 * plate


@dataclass(frozen=True)
class Network:
    cc: float
    cs: float
    cn: float
    cm: float
    cin: float
    ck: float


def network(design, corner, pad=PAD_CAPACITANCE):
    coupling_side = mim_side(design.coupling)
    shunt_side = mim_side(design.shunt)
    cc = mim_capacitance(coupling_side, coupling_side, corner.mim_scale)
    cm = mim_capacitance(shunt_side, shunt_side, corner.mim_scale)
    scale = design.width / DIODE_WIDTH
    cs = NODE_DEVICE * scale + NODE_ESTIMATE * corner.parasitic_scale
    if design.tie == "gate":
        cs += LV_WELL_CAPACITANCE * scale
    cn = bottom_plate(coupling_side) * corner.parasitic_scale
    cin = input_capacitance(design.stages, cc, cs, cn)
    ck = cin + cm + (RF_WIRE_CAPACITANCE + pad) * corner.parasitic_scale + corner.extra_load
    return Network(cc, cs, cn, cm, cin, ck)


@dataclass(frozen=True)
class OperatingPoint:
    current: float
    vin: float
    rin: float


def rf_amplitude(design, corner, inductance, current, va, ra, q, pad=PAD_CAPACITANCE):
    parts = network(design, corner, pad)
    rm = OMEGA * inductance / q

    def mismatch(vin):
        rin = input_resistance(vin, design.stages, current, parts.cc, parts.cs)
        return boosted_voltage_detuned(va, ra, inductance, rm, rin, parts.ck) - vin

    # a load this heavy leaves no amplitude at all
    lower, upper = 1e-9, va * q * 2
    if mismatch(lower) <= 0:
        return 0.0
    return optimize.brentq(mismatch, lower, upper, xtol=1e-9)


def output_voltage(design, corner, inductance, current, va, ra, q, pad=PAD_CAPACITANCE):
    parts = network(design, corner, pad)
    phit = thermal_voltage(corner.temperature)
    vin = rf_amplitude(design, corner, inductance, current, va, ra, q, pad)
    amplitude = parts.cc / (parts.cc + parts.cs) * vin
    vd = stage_drop(current, amplitude, corner, design.width, design.tie)
    kr = rectification_efficiency(vin, phit)
    return multiplier_output(design.stages, parts.cc, parts.cs, kr, vin, vd, current), vin


def held_current(design, corner, inductance, va, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q,
                 vout=HELD_VOLTAGE, pad=PAD_CAPACITANCE):
    def excess(log_current):
        return output_voltage(design, corner, inductance, math.exp(log_current), va, ra, q, pad)[0] - vout

    low, high = math.log(1e-13), math.log(1e-4)
    if excess(low) <= 0:
        return OperatingPoint(0.0, float("nan"), float("nan"))
    current = math.exp(optimize.brentq(excess, low, high, xtol=1e-9))
    parts = network(design, corner, pad)
    vin = rf_amplitude(design, corner, inductance, current, va, ra, q, pad)
    return OperatingPoint(current, vin, input_resistance(vin, design.stages, current, parts.cc, parts.cs))


def typical_inductance(design, va, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q, pad=PAD_CAPACITANCE):
    typical = CORNERS[0]
    parts = network(design, typical, pad)
    inductance = resonant_inductance(parts.ck)
    point = held_current(design, typical, inductance, va, ra, q, pad=pad)
    if point.current > 0:
        inductance = matching_inductance(point.rin, parts.ck)
    return inductance


def worst_corner(currents):
    if not currents:
        raise ValueError("no corner to judge")
    name = min(currents, key=lambda key: currents[key])
    return name, currents[name]


def required_power(design, corner, inductance, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q,
                   required=REQUIRED_CURRENT, pad=PAD_CAPACITANCE):
    # available power in dBm at which this corner delivers the required current, L held
    def shortfall(dbm):
        va = antenna_voltage(ra, power_from_dbm(dbm))
        return held_current(design, corner, inductance, va, ra, q, pad=pad).current - required

    low, high = -60.0, 0.0
    if shortfall(high) < 0:
        return math.inf
    if shortfall(low) >= 0:
        return low
    return optimize.brentq(shortfall, low, high, xtol=0.01)


@dataclass(frozen=True)
class Evaluation:
    design: Design
    inductance: float
    points: dict
    worst: tuple
    powers: dict = None
    weakest: tuple = None


def evaluate(design, va, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q, corners=CORNERS, pad=PAD_CAPACITANCE,
             powers=False):
    inductance = typical_inductance(design, va, ra, q, pad)
    points = {corner.name: held_current(design, corner, inductance, va, ra, q, pad=pad) for corner in corners}
    worst = worst_corner({name: point.current for name, point in points.items()})
    if not powers:
        return Evaluation(design, inductance, points, worst)
    needed = {corner.name: required_power(design, corner, inductance, ra, q, pad=pad) for corner in corners}
    # the weakest corner is the one that needs the most power, the worst of them by held current
    weakest = worst_corner({name: -value for name, value in needed.items()})
    return Evaluation(design, inductance, points, worst, needed, (weakest[0], -weakest[1]))


STAGE_CHOICES = (4, 6, 8, 10, 12)
COUPLING_CHOICES = tuple(x * 1e-15 for x in range(60, 320, 20))
SHUNT_CHOICES = (0.0, 5e-15, 10e-15, 20e-15)


def drawn(capacitance):
    side = mim_side(capacitance)
    return mim_capacitance(side, side)


# the multiplier as built, ten stages of 80 fF and the smallest MIM as shunt
PRESENT = Design(10, drawn(80e-15), drawn(0.0))

# the inductor of the schematic build, which the analysis of the detuned corners uses
SCHEMATIC_INDUCTANCE = 112.7e-9

# Own simulation: ck_ff of the held bench on the extracted multiplier at tt, 5 ps step. The
# built inductor resonates it, because the drawn multiplier replaced the estimated loads.
EXTRACTED_CK = 38.12e-15

INDUCTOR_NETLIST = pathlib.Path(__file__).resolve().parents[1] / "circuits" / "inductor.spice"
SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnumFPNUM]?)", text)
    try:
        return float(match.group(1)) * SPICE_SCALES.get(match.group(2).lower(), 1.0)
    except (AttributeError, ValueError):
        raise ValueError(f"not a SPICE number: {text!r}") from None


def built_inductance(path=INDUCTOR_NETLIST):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    inductors = []
    for line in path.read_text().splitlines():
        body = line.split(";")[0].split()
        if body and body[0][0] in "lL":
            inductors.append(body)
    if len(inductors) != 1:
        raise ValueError(f"{path} holds {len(inductors)} inductors, not one")
    if len(inductors[0]) < 4:
        raise ValueError(f"{path}: {inductors[0][0]} has no value")
    value = spice_number(inductors[0][3])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path}: {inductors[0][0]} is not a positive inductance")
    return value


def choose(va, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q):
    # Corners that meet the required current count first. Held currents near zero cannot rank
    # designs that all miss a corner by far, so the best worst corner is then the one that needs
    # the least power for the required current.
    best = None
    for stages in STAGE_CHOICES:
        for coupling in COUPLING_CHOICES:
            for shunt in SHUNT_CHOICES:
                result = evaluate(Design(stages, drawn(coupling), drawn(shunt)), va, ra, q, powers=True)
                if best is None or score(result) > score(best):
                    best = result
    return best


def score(result, required=REQUIRED_CURRENT):
    meeting = sum(1 for point in result.points.values() if point.current >= required)
    return meeting, -result.weakest[1]


CEILING_STAGES = (4, 6, 8, 10, 12, 14, 16)
CEILING_COUPLING = tuple(x * 1e-15 for x in range(20, 320, 20))
CEILING_WIDTHS = (0.3e-6, 0.5e-6, 1e-6, 2e-6, 4e-6)
CEILING_TIES = ("source", "gate")

# inductance as a fraction of the tt resonance, a coarse grid and then a fine one about its best step
COARSE_STEPS = tuple(0.88 + 0.01 * k for k in range(25))
FINE_STEPS = tuple(0.001 * k for k in range(-10, 11))
POWER_STEPS = tuple(0.002 * k for k in range(-10, 11))

# held bench points that check the script, as corner, available power in dBm and inductance
CHECK_POINTS = (("tt", -25.0, 112.7e-9), ("ss_cold", -25.0, 112.7e-9), ("ss_cold", -20.0, 112.7e-9),
                ("ss_cold", -25.0, 104.6e-9), ("ff_hot", -25.0, 112.7e-9), ("ff_hot", -20.0, 112.7e-9),
                ("ff_hot", -25.0, 121.8e-9))


@dataclass(frozen=True)
class Tuning:
    inductance: float
    currents: dict
    key: float = None


def corner_currents(design, inductance, va, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q):
    return {corner.name: held_current(design, corner, inductance, va, ra, q).current for corner in corners}


def refined(design, va, rank, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q,
            coarse=COARSE_STEPS, fine=FINE_STEPS):
    # The best tuning by rank, a key on the inductance and corner currents that is None where a
    # tuning is barred. A later step replaces an earlier one only when it ranks strictly higher.
    resonance = resonant_inductance(network(design, corners[0]).ck)

    def best_of(steps, best):
        for step in steps:
            inductance = step * resonance
            currents = corner_currents(design, inductance, va, corners, ra, q)
            key = rank(inductance, currents)
            if key is not None and (best is None or key > best.key):
                best = Tuning(inductance, currents, key)
        return best

    best = best_of(coarse, None)
    if best is None:
        return None
    centre = best.inductance / resonance
    return best_of((centre + step for step in fine if step != 0), best)


def weakest_power(design, inductance, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q,
                  required=REQUIRED_CURRENT):
    return max(required_power(design, corner, inductance, ra, q, required) for corner in corners)


def one_inductor(design, va, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q, typical_floor=None,
                 coarse=COARSE_STEPS, fine=FINE_STEPS):
    # One inductor for every corner, chosen for the most held current at the worst corner. With
    # typical_floor given, only inductors that keep the typical corner at or above it count, and
    # they rank by the power that the weakest corner needs, because the worst held currents left
    # are a few hundred picoamps and rank designs on noise.
    typical = corners[0].name

    def rank(inductance, currents):
        if typical_floor is None:
            return worst_corner(currents)[1]
        if currents[typical] < typical_floor:
            return None
        return -weakest_power(design, inductance, corners, ra, q)

    return refined(design, va, rank, corners, ra, q, coarse, fine)


def retuned(design, va, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q,
            coarse=COARSE_STEPS, fine=FINE_STEPS):
    # each corner with the inductor that serves it best, which no product with one inductor can have
    tunings = {}
    for corner in corners:
        tuning = refined(design, va, lambda inductance, currents: currents[corner.name], (corner,), ra, q,
                         coarse, fine)
        tunings[corner.name] = tuning
    return tunings


@dataclass(frozen=True)
class Case:
    title: str
    design: Design
    inductances: dict
    currents: dict
    powers: dict = None

    @property
    def worst(self):
        return worst_corner(self.currents)


def single_case(title, design, tuning, corners=CORNERS):
    return Case(title, design, {corner.name: tuning.inductance for corner in corners}, tuning.currents)


def retuned_case(title, design, tunings):
    return Case(title, design, {name: tuning.inductance for name, tuning in tunings.items()},
                {name: tuning.currents[name] for name, tuning in tunings.items()})


def designs(stages=CEILING_STAGES, couplings=CEILING_COUPLING, widths=CEILING_WIDTHS, ties=CEILING_TIES,
            shunt=0.0):
    for tie in ties:
        for width in widths:
            for count in stages:
                for coupling in couplings:
                    yield Design(count, drawn(coupling), drawn(shunt), width, tie)


@dataclass(frozen=True)
class Sweep:
    present: Case
    single: Case
    single_typical_met: Case
    ceiling: Case
    by_width: dict


def sweep(va, present, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q, corners=CORNERS, candidates=None,
          required=REQUIRED_CURRENT, coarse=COARSE_STEPS, fine=FINE_STEPS, inductance=SCHEMATIC_INDUCTANCE):
    # Every design is tuned three ways: one inductor for the best worst corner, the same with the
    # typical corner kept at the required current, and the inductor retuned at each corner.
    if candidates is None:
        candidates = designs()
    present_case = Case("present design, built inductor", present,
                        {corner.name: inductance for corner in corners},
                        corner_currents(present, inductance, va, corners, ra, q))
    best = {"single": None, "met": None, "ceiling": None}
    by_width = {}

    met_key = None

    def better(case, held):
        return case is not None and (held is None or case.worst[1] > held.worst[1])

    for design in candidates:
        tuning = one_inductor(design, va, corners, ra, q, None, coarse, fine)
        single = single_case("one inductor, best worst corner", design, tuning, corners)
        met_tuning = one_inductor(design, va, corners, ra, q, required, coarse, fine)
        if met_tuning is not None and (met_key is None or met_tuning.key > met_key):
            met_key = met_tuning.key
            best["met"] = single_case("one inductor with tt met, least power at the weakest corner", design,
                                      met_tuning, corners)
        ceiling = retuned_case("inductor retuned at each corner", design, retuned(design, va, corners, ra, q,
                                                                                  coarse, fine))
        for key, case in (("single", single), ("ceiling", ceiling)):
            if better(case, best[key]):
                best[key] = case
        group = (design.tie, design.width)
        held = by_width.get(group, (None, None))
        by_width[group] = (single if better(single, held[0]) else held[0],
                           ceiling if better(ceiling, held[1]) else held[1])
    return Sweep(present_case, best["single"], best["met"], best["ceiling"], by_width)


def fixed_powers(case, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q):
    return {corner.name: required_power(case.design, corner, case.inductances[corner.name], ra, q)
            for corner in corners}


def retuned_powers(case, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q, steps=POWER_STEPS):
    # the least power over inductors about the one tuned at the sweep's level
    powers = {}
    for corner in corners:
        centre = case.inductances[corner.name]
        powers[corner.name] = min(required_power(case.design, corner, (1 + step) * centre, ra, q)
                                  for step in steps)
    return powers


def with_powers(case, retune, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q):
    if case is None:
        return None
    powers = retuned_powers(case, corners, ra, q) if retune else fixed_powers(case, corners, ra, q)
    return replace(case, powers=powers)


def describe(design):
    return (f"N {design.stages}, Cc {design.coupling * 1e15:.0f} fF, W {design.width * 1e6:.1f} um, "
            f"coupled-node well on {design.tie}")


def ceiling_report(result, dbm, corners=CORNERS, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q,
                   points=CHECK_POINTS):
    lines = [f"held current at {dbm:.1f} dBm and power for {REQUIRED_CURRENT * 1e9:.0f} nA at "
             f"{HELD_VOLTAGE:.1f} V, Q {q:.0f}, Ra {ra:.0f} ohm", ""]
    header = f"{'corner':8}  {'L nH':>6}  {'held nA':>9}  {'dBm for 150 nA':>14}"
    for case in (result.present, result.single, result.single_typical_met, result.ceiling):
        if case is None:
            lines += ["one inductor with tt met", "  no design meets tt", ""]
            continue
        lines += [case.title, f"  {describe(case.design)}", "  " + header]
        for corner in corners:
            name = corner.name
            power = case.powers[name] if case.powers else float("nan")
            lines.append(f"  {name:8}  {case.inductances[name] * 1e9:6.1f}  {case.currents[name] * 1e9:9.3f}  "
                         f"{power:14.1f}")
        lines.append(f"  worst corner {case.worst[0]}, {case.worst[1] * 1e9:.3f} nA")
        lines.append("")
    lines += ["best worst corner by well tie and diode width, nA",
              f"  {'tie':6}  {'W um':>4}  {'one L':>7}  {'retuned':>7}"]
    for (tie, width), (single, ceiling) in result.by_width.items():
        lines.append(f"  {tie:6}  {width * 1e6:4.1f}  {single.worst[1] * 1e9:7.2f}  {ceiling.worst[1] * 1e9:7.2f}")
    lines += ["", "present design at the held bench check points",
              f"  {'corner':8}  {'dBm':>5}  {'L nH':>6}  {'held nA':>9}  {'Vin V':>6}"]
    named = {corner.name: corner for corner in corners}
    for name, level, inductance in points:
        if name not in named:
            continue
        va = antenna_voltage(ra, power_from_dbm(level))
        point = held_current(result.present.design, named[name], inductance, va, ra, q)
        lines.append(f"  {name:8}  {level:5.1f}  {inductance * 1e9:6.1f}  {point.current * 1e9:9.3f}  {point.vin:6.3f}")
    return "\n".join(lines)


def ceiling(va, present, ra=SOURCE_RESISTANCE, q=INDUCTOR_Q, corners=CORNERS, candidates=None):
    result = sweep(va, present, ra, q, corners, candidates)
    return replace(result,
                   present=with_powers(result.present, False, corners, ra, q),
                   single=with_powers(result.single, False, corners, ra, q),
                   single_typical_met=with_powers(result.single_typical_met, False, corners, ra, q),
                   ceiling=with_powers(result.ceiling, True, corners, ra, q))


def positive(name):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{name} must be a number, not {text!r}")
        if not math.isfinite(value) or value <= 0:
            raise argparse.ArgumentTypeError(f"{name} must be a positive number, not {text!r}")
        return value
    return parse


def finite(name):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{name} must be a number, not {text!r}")
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"{name} must be finite, not {text!r}")
        return value
    return parse


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.rectenna",
                                     description="Sizing of the Lesrec multiplier and its match.")
    parser.add_argument("--prf-dbm", type=finite("--prf-dbm"), default=-25.0, help="available power, dBm")
    parser.add_argument("--ra", type=positive("--ra"), default=SOURCE_RESISTANCE, help="source resistance, ohm")
    parser.add_argument("--q", type=positive("--q"), default=INDUCTOR_Q, help="inductor Q")
    parser.add_argument("--ceiling", action="store_true",
                        help="sweep N, Cc, diode width and well tie for held current at every corner")
    return parser.parse_args(argv)


def report(result, va, ra, q, built):
    design = result.design
    typical = network(design, CORNERS[0])
    point = result.points["tt"]
    phit = thermal_voltage(CORNERS[0].temperature)
    rm = OMEGA * result.inductance / q
    rows = [
        ("stages N", f"{design.stages}"),
        ("coupling Cc", f"{design.coupling * 1e15:.0f} fF (MIM {mim_side(design.coupling) * 1e6:.2f} um square)"),
        ("shunt Cm", f"{design.shunt * 1e15:.1f} fF (MIM {mim_side(design.shunt) * 1e6:.2f} um square)"),
        ("diode lv PMOS", f"w {DIODE_WIDTH * 1e6:.2f} um, l {DIODE_LENGTH * 1e6:.2f} um"),
        ("node parasitic Cs", f"{typical.cs * 1e15:.2f} fF"),
        ("input capacitance Cin", f"{typical.cin * 1e15:.1f} fF"),
        ("total Ck with pad", f"{typical.ck * 1e15:.1f} fF"),
        ("reactance X", f"{1 / (OMEGA * typical.ck):.0f} ohm"),
        ("inductance L, schematic", f"{result.inductance * 1e9:.1f} nH, estimated for the Ck above"),
        ("inductor resistance", f"{rm:.1f} ohm"),
        ("inductance L, built", f"{built * 1e9:.1f} nH in circuits/inductor.spice, re-derived to resonate the "
                                f"extracted multiplier's Ck of {EXTRACTED_CK * 1e15:.2f} fF at tt (held bench)"),
        ("antenna amplitude Va", f"{va * 1e3:.1f} mV"),
    ]
    if point.current > 0:
        rows += [
            ("input resistance Rin", f"{point.rin / 1e3:.0f} kohm"),
            ("small-signal Rin (18)", f"{input_resistance_small_signal(design.stages, point.current, typical.cc, typical.cs, phit) / 1e3:.0f} kohm"),
            ("loaded Q (12)", f"{loaded_q(result.inductance, typical.ck, ra, matching_resistance(rm, point.rin, typical.ck)):.1f}"),
            ("amplitude Vin", f"{point.vin:.3f} V"),
            ("output resistance (20)", f"{output_resistance(design.stages, typical.cc, typical.cs, point.current, phit) / 1e3:.0f} kohm"),
            ("optimal Ra (21)", f"{optimal_source_resistance(rm, point.rin, typical.cin):.1f} ohm"),
        ]
    for name, held in result.points.items():
        rows.append((f"held current {name}", f"{held.current * 1e9:.1f} nA"))
    rows.append(("worst corner", f"{result.worst[0]}"))
    if result.powers:
        for name, dbm in result.powers.items():
            rows.append((f"power for 150 nA {name}", f"{dbm:.1f} dBm"))
    width = max(len(name) for name, _ in rows)
    lines = [f"{'quantity'.ljust(width)}  value", f"{''.ljust(width, '=')}  ====="]
    lines += [f"{name.ljust(width)}  {value}" for name, value in rows]
    return "\n".join(lines)


def main(argv=None):
    options = arguments(argv)
    va = antenna_voltage(options.ra, power_from_dbm(options.prf_dbm))
    if options.ceiling:
        result = ceiling(va, PRESENT, options.ra, options.q)
        print(ceiling_report(result, options.prf_dbm, ra=options.ra, q=options.q))
        return 0
    try:
        built = built_inductance()
    except ValueError as error:
        print(f"rectenna: {error}", file=sys.stderr)
        return 1
    result = choose(va, options.ra, options.q)
    print(report(result, va, options.ra, options.q, built))
    return 0


if __name__ == "__main__":
    sys.exit(main())
