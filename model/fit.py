import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "build" / "model"

sys.path.insert(0, str(ROOT))
from analysis.figures import printed  # noqa: E402

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
FREQUENCY = 2.45e9
STAGES = 10
REFERENCE_CURRENT = 150e-9
HELD_VOLTAGE = 1.2
HELD_LEVEL = -25.0

# coupling plus node capacitance of one stage, for the series term of (16) and (20), and the
# start of its fit
STAGE_CAPACITANCE = 82e-15

# The fit covers the range that the model is used for, the storage node from near 0 V to
# past the rising threshold at -25 dBm and -30 to -20 dBm at 1.2 V, and never the judged
# point, 1.2 V at -25 dBm.
SWEEP_VOLTAGES = (0.2, 0.5, 0.8, 1.0, 1.4)
RF_LEVELS = (-30.0, -27.0, -23.0, -20.0)

# Points of make model-range, none of them a fit point or the judged point.
RANGE_POINTS = (
    (-25.0, 0.35), (-25.0, 0.65), (-25.0, 0.9), (-25.0, 1.1), (-25.0, 1.3),
    (-29.0, 1.2), (-28.0, 1.2), (-24.0, 1.2), (-22.0, 1.2), (-21.0, 1.2),
    (-28.0, 0.5), (-22.0, 0.5), (-20.0, 1.0),
)

# Below this the transistors' current is leakage, and the range error is read in nA.
RANGE_FLOOR = 1e-9

# A held run has settled when each of its last two changes from window to window of 1000 cycles
# is at most the first share of the current, and the tail that they leave, if it falls
# geometrically, at most the second. A multiplier that only leaks, under the leakage level, has
# settled once both changes are within the first share of that level. The held bench stops on the
# same rule, and the model bench judges its output again.
SETTLE_SHARE = 0.002
SETTLE_TAIL = 0.01
SETTLE_LEAK = 1e-9

# block files that the command's netlist holds, dropped from the decks' own includes
BLOCK_FILES = ("multiplier.spice", "reference.spice", "threshold.spice", "comparator.spice", "switch.spice")

# the detector characterisation's steps, 0 to 1.6 V
DRAW_VOLTAGES = tuple(0.2 * index for index in range(9))

STORAGE_CAPACITANCE = 10e-6

class SimulationError(ValueError):
    pass


@dataclass(frozen=True)
class HeldPoint:
    level: float
    vstore: float
    current: float
    amplitude: float
    resistance: float
    capacitance: float
    drift: float = 0.0
    drift_before: float = 0.0


@dataclass(frozen=True)
class Multiplier:
    ratio: float
    drop: float
    slope: float
    divider: float
    ck: float
    loss: float
    # The series term of (16) is fitted as the stage's effective transfer capacitance. Over the
    # storage range from 0.2 to 1.4 V it lands near 4 fF at tt, well under the drawn 82 fF,
    # because it also carries the diodes' rising resistance at low current.
    capacitance: float = STAGE_CAPACITANCE


@dataclass(frozen=True)
class Detector:
    rise: float
    fall: float
    draws: tuple


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / ELEMENTARY_CHARGE


def rectification_efficiency(vin, phit):
    # (16), Kr
    if vin <= 0:
        return 0.0
    return 1 - (1 - math.exp(-vin / phit)) / math.expm1(vin / phit)


def series_resistance(capacitance=STAGE_CAPACITANCE, frequency=FREQUENCY):
    # (16) and (20), the charge-transfer term of one stage
    return 1 / (2 * capacitance * frequency)


def saturation_current(drop, slope, phit, reference=REFERENCE_CURRENT):
    return reference / math.expm1(drop / (slope * phit))


def forward_voltage(point, ratio, phit, stages=STAGES):
    # (16) per stage: the coupled swing less the output's share and the series drop
    kr = rectification_efficiency(point.amplitude, phit)
    return ratio * kr * point.amplitude - point.vstore / stages - point.current * series_resistance()


def delivered_current(amplitude, vstore, model, phit, stages=STAGES):
    # (16) solved for the current, as the Verilog-A model does on its internal node
    saturation = saturation_current(model.drop, model.slope, phit)
    kr = rectification_efficiency(amplitude, phit)
    series = series_resistance(model.capacitance)

    def residual(current):
        forward = model.ratio * kr * amplitude - vstore / stages - current * series
        return current - saturation * math.expm1(forward / (model.slope * phit))

    upper = 1e-3
    return optimize.brentq(residual, -saturation, upper, xtol=1e-18)


def envelope_current(model, phit, level, vstore, inductance, quality=40.0, ra=50.0, stages=STAGES):
    """The envelope form in Python: the rf amplitude of (4) and (15) with the model's own load, and
    the current of (16) at that amplitude. The Verilog-A envelope form solves the same two equations."""
    omega = 2 * math.pi * FREQUENCY
    va = math.sqrt(8 * ra * 1e-3 * 10 ** (level / 10))
    series = complex(ra + omega * inductance / quality, omega * inductance)

    def mismatch(vin):
        current = delivered_current(vin, vstore, model, phit, stages)
        admittance = complex(2 * stages * max(current, 1e-15) / (vin * model.divider) + model.loss, omega * model.ck)
        return vin * abs(1 + admittance * series) - va

    vin = optimize.brentq(mismatch, 1e-6, va * quality, xtol=1e-12)
    return delivered_current(vin, vstore, model, phit, stages), vin


def fit_output(points, phit, stages=STAGES):
    """(16) in its diode form, I = Is (exp((ratio Kr Vin - V/N - I Rs) / (n phiT)) - 1), fitted to the
    currents relative to their size, so a multiplier that only leaks is fitted as well as a working one."""
    if len(points) < 4:
        raise ValueError(f"the output fit needs four points, not {len(points)}")

    def residuals(values):
        trial = Multiplier(values[0], values[1], values[2], 1.0, 0.0, 0.0, values[3] * 1e-15)
        return [(delivered_current(point.amplitude, point.vstore, trial, phit, stages) - point.current)
                / (abs(point.current) + 1e-12) for point in points]

    start = (0.9, 0.35, 1.5, STAGE_CAPACITANCE * 1e15)
    result = optimize.least_squares(residuals, start, bounds=((0.5, 0.0, 1.0, 0.5), (1.0, 0.8, 3.0, 1000.0)),
                                    x_scale=(0.05, 0.05, 0.1, 10.0))
    if not result.success:
        raise ValueError(f"the output fit did not converge: {result.message}")
    ratio, drop, slope, capacitance = (float(value) for value in result.x)
    return ratio, drop, slope, capacitance * 1e-15


def rectifier_conductance(point, divider=1.0, stages=STAGES):
    # (18) in its large-signal form, Rin = Vin / (2 N I) (1 + Cs/Cc)^2, as a conductance
    return 2 * stages * point.current / (point.amplitude * divider)


def fit_input(points, stages=STAGES):
    # Ck from the rf fundamental, and the divider (1 + Cs/Cc)^2 of (18) with the rf loss from the
    # conductance at two levels, which moves with the rectifier's current
    if len(points) < 2:
        raise ValueError("the input fit needs the rf current at two levels")
    ck = sum(point.capacitance for point in points) / len(points)
    slopes = [rectifier_conductance(point, 1.0, stages) for point in points]
    conductances = [1 / point.resistance for point in points]
    if max(slopes) - min(slopes) < 1e-3 * max(slopes):
        raise ValueError("the rf levels give the same rectifier current")
    gain, loss = np.polyfit(slopes, conductances, 1)
    if not gain > 0:
        raise ValueError(f"the rf conductance does not grow with the rectifier current (gain {gain})")
    return 1 / gain, max(loss, 0.0), ck


def fit_match(model, points, phit, inductance, quality):
    """Ck that gives the envelope form the transistors' rf amplitude at every fit point, with the
    bench's own inductor. The output equation follows the transistors closely at their own amplitude,
    and off resonance a few millivolts of amplitude, which a fifth of a femtofarad moves, change the
    current by tens of percent, so the amplitude is what the input side must meet. The Ck read from
    the fundamental is the start, and the loss stays as the conductance gives it."""
    usable = [point for point in points if point.amplitude > 0]
    if len(usable) < 2:
        raise ValueError("the match fit needs the rf amplitude at two points")

    def residuals(values):
        trial = replace(model, ck=values[0] * 1e-15)
        return [envelope_current(trial, phit, point.level, point.vstore, inductance, quality)[1] / point.amplitude - 1
                for point in usable]

    start = model.ck * 1e15
    result = optimize.least_squares(residuals, (start,), bounds=((start * 0.98,), (start * 1.02,)),
                                    x_scale=(0.1,))
    if not result.success:
        raise ValueError(f"the match fit did not converge: {result.message}")
    return replace(model, ck=float(result.x[0]) * 1e-15)


def fit_multiplier(sweep, rf_points, phit, inductance, quality):
    ratio, drop, slope, capacitance = fit_output(list(sweep) + list(rf_points), phit)
    if len(rf_points) >= 2 and all(point.current > 0 for point in rf_points):
        divider, loss, ck = fit_input(rf_points)
        first = Multiplier(ratio, drop, slope, float(divider), float(ck), float(loss), capacitance)
        return fit_match(first, list(sweep) + list(rf_points), phit, inductance, quality)

    # With no forward current at an rf level, (18) has nothing to fit: the divider follows the
    # coupling ratio, (1 + Cs/Cc)^2 = 1 / ratio^2, and Ck and the loss are read from the fundamental.
    if not rf_points:
        raise ValueError("the input fit needs the rf current")
    divider = 1 / ratio ** 2
    ck = sum(point.capacitance for point in rf_points) / len(rf_points)
    losses = [1 / point.resistance - rectifier_conductance(point, divider) for point in rf_points]
    return Multiplier(ratio, drop, slope, divider, ck, max(sum(losses) / len(losses), 0.0), capacitance)


def bench_inductor(path):
    # the off-core inductor as the benches hold it, L in series with its loss
    text = Path(path).read_text()
    inductance = re.search(r"^L\w*\s+\S+\s+\S+\s+([0-9.eE+-]+)n\b", text, re.MULTILINE)
    resistance = re.search(r"^R\w*\s+\S+\s+\S+\s+([0-9.eE+-]+)\s", text, re.MULTILINE)
    if not inductance or not resistance:
        raise ValueError(f"no inductance and series resistance in {path}")
    henry = float(inductance.group(1)) * 1e-9
    return henry, 2 * math.pi * FREQUENCY * henry / float(resistance.group(1))


def error_pct(model_current, transistor_current):
    if not transistor_current > 0:
        raise ValueError(f"the transistors deliver no current to compare with ({transistor_current})")
    return 100 * abs(model_current - transistor_current) / transistor_current


def read_figures(text, names):
    try:
        figures = printed(text, names, "simulation output")
    except ValueError as error:
        raise SimulationError(str(error)) from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the simulation output")
    return figures


def held_point(level, vstore, text):
    figures = read_figures(text, ("iout_na", "drift_na", "drift_before_na", "vin_v", "rin_kohm", "ck_ff"))
    return HeldPoint(level, vstore, figures["iout_na"] * 1e-9, figures["vin_v"],
                     figures["rin_kohm"] * 1e3, figures["ck_ff"] * 1e-15, figures["drift_na"] * 1e-9,
                     figures["drift_before_na"] * 1e-9)


def settling_tail(before, last):
    """What a tail still adds after the last window if it keeps falling by the ratio of the last two
    changes: none past the last change where they differ in sign, and no end where they do not fall."""
    if last * before <= 0:
        return abs(last)
    if abs(last) >= abs(before):
        return math.inf
    ratio = last / before
    return abs(last) * ratio / (1 - ratio)


def settled(point, share=SETTLE_SHARE, tail=SETTLE_TAIL, leak=SETTLE_LEAK):
    changes = max(abs(point.drift), abs(point.drift_before))
    if abs(point.current) <= leak and changes <= share * leak:
        return True
    return (changes <= share * abs(point.current)
            and settling_tail(point.drift_before, point.drift) <= tail * abs(point.current))


def detector_fit(text):
    names = tuple(f"draw{index}_na" for index in range(1, 9)) + ("rise_v", "fall_v")
    figures = read_figures(text, names)
    draws = [0.0]
    for index in range(1, 9):
        draw = figures[f"draw{index}_na"] * 1e-9
        # a failed meas leaves -1 A
        if draw < -1e-9:
            raise SimulationError(f"no supply current at {DRAW_VOLTAGES[index]:.1f} V")
        draws.append(max(draw, 0.0))
    if not figures["fall_v"] < figures["rise_v"]:
        raise SimulationError(f"falling threshold {figures['fall_v']} is not below rising {figures['rise_v']}")
    return Detector(figures["rise_v"], figures["fall_v"], tuple(draws))


def charge_result(text):
    try:
        figures = printed(text, lambda name: name in ("charge_s", "stall_v") or name.startswith("reach_"),
                          "charge run")
    except ValueError as error:
        raise SimulationError(str(error)) from None
    charge = figures.pop("charge_s", None)
    stall = figures.pop("stall_v", None)
    if (charge is None) == (stall is None):
        raise SimulationError("the charge run gives neither a charge time nor a stall level, or both")
    return charge, stall, figures


# simulation

def set_parameters(line, parameters, found):
    if not line.lower().startswith(".param"):
        return line
    for name, value in parameters.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|\S+)")
        line, count = pattern.subn(f"{name}={float(value)!r}", line)
        if count:
            found.add(name)
    return line


def prepare(template, parameters, header=None, netlist=None, drop=("multiplier.spice",)):
    """A deck from a template: its title, the corner's header and netlist, and its own lines with the
    given parameters put in place of the template's values."""
    lines = template.read_text().splitlines()
    head = [lines[0]]
    if header:
        head.append(f".include {header}")
    if netlist:
        head.append(f".include {netlist}")
    body = []
    found = set()
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            if any(target.endswith(name) for name in drop):
                continue
            line = f".include {(template.parent / target).resolve()}"
        body.append(set_parameters(line, parameters, found))
    missing = sorted(set(parameters) - found)
    if missing:
        raise ValueError(f"{template.name} has no parameter {', '.join(missing)}")
    return "\n".join(head + body) + "\n"


def simulate(deck, folder, name, osdi=()):
    # signoff's own start-up file loads the kit's compiled models, so the models here are added to a copy
    source = os.environ.get("SPICE_USERINIT_DIR")
    if not source or not (Path(source) / ".spiceinit").is_file():
        raise SimulationError("no ngspice start-up file from signoff (SPICE_USERINIT_DIR)")
    init = (Path(source) / ".spiceinit").read_text().splitlines()
    init += ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    startup = (folder / f"{name}.init").resolve()
    startup.mkdir(parents=True, exist_ok=True)
    (startup / ".spiceinit").write_text("\n".join(init) + "\n")

    path = (folder / f"{name}.sp").resolve()
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"ngspice failed on {path}, see {folder / (name + '.log')}")
    return log


def compiled(name):
    path = MODELS / f"{name}.osdi"
    if not path.is_file():
        raise SimulationError(f"{path} is missing, run make model first")
    return path


def range_error(model_current, transistor_current, floor=RANGE_FLOOR):
    """The model's error at a range point: in percent of the transistors' current where that is
    at least the floor, and in nA where it is leakage."""
    difference = model_current - transistor_current
    if transistor_current >= floor:
        return 100 * difference / transistor_current, None
    return None, difference * 1e9


def worst_range(errors):
    """The worst percent error and the worst nA error over the range points, by size, with sign."""
    percents = [percent for percent, _ in errors if percent is not None]
    nanoamps = [nanoamp for _, nanoamp in errors if nanoamp is not None]
    worst_percent = max(percents, key=abs) if percents else None
    worst_nanoamp = max(nanoamps, key=abs) if nanoamps else None
    return worst_percent, worst_nanoamp


def model_parameters(model):
    return {"ratio": model.ratio, "drop": model.drop, "slope": model.slope, "divider": model.divider,
            "ck": model.ck, "loss": model.loss, "capacitance": model.capacitance}


def main(arguments=()):
    check_range = "--range" in arguments
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    phit = thermal_voltage(temperature)
    held = ROOT / "benches" / "held.sp"
    rf_model = compiled("multiplier_rf")
    envelope_form = compiled("multiplier_envelope")
    detector_model = compiled("detector")

    # extracted multiplier, I-V sweep at -25 dBm and rf current at 1.2 V
    def transistors(level, vstore, name):
        deck = prepare(held, {"prf_dbm": level, "vhold": vstore}, header, netlist)
        point = held_point(level, vstore, simulate(deck, folder, name))
        print(f"point {name}: {point.current * 1e9:.4g} nA, drift {point.drift_before * 1e9:.3g} and "
              f"{point.drift * 1e9:.3g} nA, "
              f"vin {point.amplitude:.4g} V, rin {point.resistance / 1e3:.4g} kOhm, "
              f"ck {point.capacitance * 1e15:.4g} fF", flush=True)
        return point

    sweep = [transistors(HELD_LEVEL, vstore, f"sweep_{vstore:.1f}") for vstore in SWEEP_VOLTAGES]
    rf_points = [transistors(level, HELD_VOLTAGE, f"rf_{abs(level):.0f}dbm") for level in RF_LEVELS]
    judged = transistors(HELD_LEVEL, HELD_VOLTAGE, "judged")
    moving = [point for point in sweep + rf_points if not settled(point)]
    if moving:
        raise SimulationError("the fit takes settled held runs only, and these moved: " + ", ".join(
            f"{point.level:g} dBm at {point.vstore:g} V" for point in moving))

    # fit
    inductance, quality = bench_inductor(ROOT / "circuits" / "inductor.spice")
    model = fit_multiplier(sweep, rf_points, phit, inductance, quality)
    print(f"ratio = {model.ratio:.6g}")
    print(f"drop_v = {model.drop:.6g}")
    print(f"slope = {model.slope:.6g}")
    print(f"divider = {model.divider:.6g}")
    print(f"ck_ff = {model.ck * 1e15:.6g}")
    print(f"loss_us = {model.loss * 1e6:.6g}")
    print(f"transfer_ff = {model.capacitance * 1e15:.6g}")

    # fitted model with the carrier at the judged point
    parameters = dict(model_parameters(model), prf_dbm=HELD_LEVEL, vhold=HELD_VOLTAGE)
    log = simulate(prepare(ROOT / "model" / "held.sp", parameters, header), folder, "model_held", (rf_model,))
    model_current = read_figures(log, ("iout_na",))["iout_na"] * 1e-9
    print(f"held_na = {model_current * 1e9:.6g}")
    print(f"transistor_na = {judged.current * 1e9:.6g}")
    if judged.current > 0:
        print(f"error_pct = {error_pct(model_current, judged.current):.6g}")
        if settled(judged):
            print(f"settled_error_pct = {error_pct(model_current, judged.current):.6g}")
        else:
            print(f"model: no settled_error_pct, the judged held run moved {judged.drift_before * 1e9:.4g} and "
                  f"{judged.drift * 1e9:.4g} nA over its last two windows of 1000 cycles at "
                  f"{judged.current * 1e9:.4g} nA, over {100 * SETTLE_SHARE:g} % a window or a tail of "
                  f"{100 * SETTLE_TAIL:g} %", file=sys.stderr)
    else:
        print(f"model: no error_pct, the extracted multiplier delivers {judged.current * 1e9:.4g} nA "
              f"at {HELD_VOLTAGE} V and {HELD_LEVEL} dBm", file=sys.stderr)

    # envelope form at the same point
    parameters.update(inductance=inductance, quality=quality)
    log = simulate(prepare(ROOT / "model" / "envelope.sp", parameters, header), folder, "model_envelope",
                   (envelope_form,))
    envelope = read_figures(log, ("iout_na",))["iout_na"] * 1e-9
    print(f"envelope_na = {envelope * 1e9:.6g}")
    if model_current > 0:
        print(f"forms_pct = {100 * abs(envelope - model_current) / model_current:.6g}")

    if check_range:
        return model_range(model, transistors, header, folder, envelope_form, inductance, quality)

    # the command's netlist holds every block, drawn ones extracted
    log = simulate(prepare(ROOT / "model" / "detector.sp", {}, header, netlist, BLOCK_FILES), folder, "detector")
    detector = detector_fit(log)
    print(f"rise_v = {detector.rise:.6g}")
    print(f"fall_v = {detector.fall:.6g}")

    # 10 uF from 0 V at -25 dBm
    parameters = dict(model_parameters(model), prf_dbm=HELD_LEVEL, rise=detector.rise, fall=detector.fall,
                      cstore=STORAGE_CAPACITANCE, inductance=inductance, quality=quality)
    parameters.update({f"draw{index}": draw for index, draw in enumerate(detector.draws)})
    log = simulate(prepare(ROOT / "model" / "charge.sp", parameters, header), folder, "charge",
                   (envelope_form, detector_model))
    charge, stall, reached = charge_result(log)
    for name, value in reached.items():
        print(f"{name} = {value:.6g}")
    if charge is not None:
        print(f"charge_s = {charge:.6g}")
    else:
        print(f"stall_v = {stall:.6g}")
        print(f"model: no charge_s, the storage node stalls at {stall:.4g} V, below the rising threshold "
              f"of {detector.rise:.4g} V", file=sys.stderr)
    return 0


def model_range(model, transistors, header, folder, envelope_form, inductance, quality):
    """The envelope form against the extracted transistors at points that the fit never uses."""
    errors = []
    for level, vstore in RANGE_POINTS:
        name = f"range_{abs(level):.0f}dbm_{vstore:.2f}v"
        point = transistors(level, vstore, name)
        parameters = dict(model_parameters(model), prf_dbm=level, vhold=vstore, inductance=inductance,
                          quality=quality)
        log = simulate(prepare(ROOT / "model" / "envelope.sp", parameters, header), folder, f"{name}_model",
                       (envelope_form,))
        model_current = read_figures(log, ("iout_na",))["iout_na"] * 1e-9
        percent, nanoamp = range_error(model_current, point.current)
        errors.append((percent, nanoamp))
        error = f"{percent:.3g} %" if percent is not None else f"{nanoamp:.3g} nA"
        print(f"range {level:.0f} dBm {vstore:.2f} V: transistors {point.current * 1e9:.4g} nA, "
              f"model {model_current * 1e9:.4g} nA, error {error}", flush=True)
    worst_percent, worst_nanoamp = worst_range(errors)
    if worst_percent is not None:
        print(f"range_worst_pct = {worst_percent:.6g}")
    if worst_nanoamp is not None:
        print(f"range_worst_leak_na = {worst_nanoamp:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
