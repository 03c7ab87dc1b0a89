import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "build" / "model"

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
FREQUENCY = 2.45e9
STAGES = 10
REFERENCE_CURRENT = 150e-9
HELD_VOLTAGE = 1.2
HELD_LEVEL = -25.0

# coupling plus node capacitance of one stage, for the series term of (16) and (20)
STAGE_CAPACITANCE = 82e-15

# The fit never uses the judged point, 1.2 V at -25 dBm.
SWEEP_VOLTAGES = (0.6, 0.9, 1.4, 1.6)
RF_LEVELS = (-24.0, -26.0)

# the detector characterisation's steps, 0 to 1.6 V
DRAW_VOLTAGES = tuple(0.2 * index for index in range(9))

STORAGE_CAPACITANCE = 10e-6

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class HeldPoint:
    level: float
    vstore: float
    current: float
    amplitude: float
    resistance: float
    capacitance: float


@dataclass(frozen=True)
class Multiplier:
    ratio: float
    drop: float
    slope: float
    ck: float
    loss: float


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
    series = series_resistance()

    def residual(current):
        forward = model.ratio * kr * amplitude - vstore / stages - current * series
        return current - saturation * math.expm1(forward / (model.slope * phit))

    upper = 1e-3
    return optimize.brentq(residual, -saturation, upper, xtol=1e-18)


def fit_output(points, phit, stages=STAGES):
    # (16) in its diode form: ratio Kr Vin - V/N - I Rs = n phiT ln(1 + I / Is), fitted in volts
    usable = [point for point in points if point.current > 0]
    if len(usable) < 3:
        raise ValueError(f"the output fit needs three points with forward current, not {len(usable)}")

    def residuals(values):
        ratio, drop, slope = values
        saturation = saturation_current(drop, slope, phit)
        return [forward_voltage(point, ratio, phit, stages)
                - slope * phit * math.log1p(point.current / saturation) for point in usable]

    start = (0.95, 0.3, 1.4)
    result = optimize.least_squares(residuals, start, bounds=((0.5, 0.0, 1.0), (1.0, 0.8, 3.0)))
    if not result.success:
        raise ValueError(f"the output fit did not converge: {result.message}")
    return tuple(float(value) for value in result.x)


def rectifier_conductance(point, ratio, stages=STAGES):
    # (18) in its large-signal form, Rin = Vin / (2 N I) (1 + Cs/Cc)^2, as a conductance
    return 2 * stages * point.current * ratio * ratio / point.amplitude


def fit_input(points, ratio, stages=STAGES):
    # Ck and the rf loss from the rf fundamental, which the rectifier conductance does not explain
    if len(points) < 2:
        raise ValueError("the input fit needs the rf current at two levels")
    ck = sum(point.capacitance for point in points) / len(points)
    losses = [1 / point.resistance - rectifier_conductance(point, ratio, stages) for point in points]
    return ck, max(sum(losses) / len(losses), 0.0)


def fit_multiplier(sweep, rf_points, phit):
    ratio, drop, slope = fit_output(list(sweep) + list(rf_points), phit)
    ck, loss = fit_input(rf_points, ratio)
    return Multiplier(ratio, drop, slope, ck, loss)


def error_pct(model_current, transistor_current):
    if not transistor_current > 0:
        raise ValueError(f"the transistors deliver no current to compare with ({transistor_current})")
    return 100 * abs(model_current - transistor_current) / transistor_current


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable figure in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"figure is not finite in {line.strip()!r}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the simulation output")
    return figures


def held_point(level, vstore, text):
    figures = read_figures(text, ("iout_na", "vin_v", "rin_kohm", "ck_ff"))
    return HeldPoint(level, vstore, figures["iout_na"] * 1e-9, figures["vin_v"],
                     figures["rin_kohm"] * 1e3, figures["ck_ff"] * 1e-15)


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


# simulation

def set_parameters(line, parameters, found):
    if not line.lower().startswith(".param"):
        return line
    for name, value in parameters.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|\S+)")
        line, count = pattern.subn(f"{name}={value!r}", line)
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
    startup = folder / f"{name}.init"
    startup.mkdir(parents=True, exist_ok=True)
    (startup / ".spiceinit").write_text("\n".join(init) + "\n")

    path = folder / f"{name}.sp"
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


def model_parameters(model, prefix=""):
    return {"ratio": model.ratio, "drop": model.drop, "slope": model.slope,
            "ck": model.ck, "loss": model.loss}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    phit = thermal_voltage(temperature)
    held = ROOT / "benches" / "held.sp"
    rf_model = compiled("multiplier_rf")
    envelope = compiled("multiplier_envelope")
    detector_model = compiled("detector")

    # extracted multiplier, I-V sweep at -25 dBm and rf current at 1.2 V
    def transistors(level, vstore, name):
        deck = prepare(held, {"prf_dbm": level, "vhold": vstore}, header, netlist)
        point = held_point(level, vstore, simulate(deck, folder, name))
        print(f"point {name}: {point.current * 1e9:.4g} nA, vin {point.amplitude:.4g} V, "
              f"rin {point.resistance / 1e3:.4g} kOhm, ck {point.capacitance * 1e15:.4g} fF", flush=True)
        return point

    sweep = [transistors(HELD_LEVEL, vstore, f"sweep_{vstore:.1f}") for vstore in SWEEP_VOLTAGES]
    rf_points = [transistors(level, HELD_VOLTAGE, f"rf_{abs(level):.0f}dbm") for level in RF_LEVELS]
    judged = transistors(HELD_LEVEL, HELD_VOLTAGE, "judged")

    # fit
    model = fit_multiplier(sweep, rf_points, phit)
    print(f"model.ratio = {model.ratio:.6g}")
    print(f"model.drop_v = {model.drop:.6g}")
    print(f"model.slope = {model.slope:.6g}")
    print(f"model.ck_ff = {model.ck * 1e15:.6g}")
    print(f"model.loss_us = {model.loss * 1e6:.6g}")

    # fitted model with the carrier at the judged point
    parameters = dict(model_parameters(model), prf_dbm=HELD_LEVEL, vhold=HELD_VOLTAGE)
    log = simulate(prepare(ROOT / "model" / "held.sp", parameters), folder, "model_held", (rf_model,))
    model_current = read_figures(log, ("iout_na",))["iout_na"] * 1e-9
    print(f"model.held_na = {model_current * 1e9:.6g}")
    print(f"model.transistor_na = {judged.current * 1e9:.6g}")
    print(f"model.error_pct = {error_pct(model_current, judged.current):.6g}")

    # envelope form at the same point
    log = simulate(prepare(ROOT / "model" / "envelope.sp", parameters), folder, "model_envelope", (envelope,))
    envelope_current = read_figures(log, ("iout_na",))["iout_na"] * 1e-9
    print(f"model.envelope_na = {envelope_current * 1e9:.6g}")

    # detector
    log = simulate(prepare(ROOT / "model" / "detector.sp", {}, header), folder, "detector")
    detector = detector_fit(log)
    print(f"model.rise_v = {detector.rise:.6g}")
    print(f"model.fall_v = {detector.fall:.6g}")

    # 10 uF from 0 V at -25 dBm
    parameters = dict(model_parameters(model), prf_dbm=HELD_LEVEL, rise=detector.rise, fall=detector.fall,
                      cstore=STORAGE_CAPACITANCE)
    parameters.update({f"draw{index}": draw for index, draw in enumerate(detector.draws)})
    log = simulate(prepare(ROOT / "model" / "charge.sp", parameters), folder, "charge",
                   (envelope, detector_model))
    charge = read_figures(log, ("vstore_end_v",))
    for line in log.splitlines():
        if FIGURE.match(line) and line.split("=")[0].strip() in ("charge_s", "stall_v"):
            name, value = (part.strip() for part in line.split("="))
            print(f"model.{name} = {float(value):.6g}")
    print(f"model.vstore_end_v = {charge['vstore_end_v']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
