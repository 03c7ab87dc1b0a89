import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
HELD_LIMIT_NA = 150
HELD_POWER_DBM = -25
HELD_VOLTAGE_V = 1.2
BUILT_INDUCTANCE_NH = 110.7
RISE_WINDOW_V = (1.05, 1.45)
FALL_MIN_V = 1.02
SIZE_INCHES = (6.4, 4.0)
DPI = 100

TEXT, NUMBER, OPTIONAL = "text", "number", "optional"
HELD_POWER = {"corner": TEXT, "prf_dbm": NUMBER, "iout_na": OPTIONAL, "missing": TEXT}
HELD_INDUCTANCE = {"corner": TEXT, "inductance_nh": NUMBER, "iout_na": OPTIONAL, "missing": TEXT}
HELD_VOLTAGE = {"corner": TEXT, "vstore_v": NUMBER, "iout_na": NUMBER}
THRESHOLDS = {"corner": TEXT, "sample": OPTIONAL, "vrise_v": NUMBER, "vfall_v": NUMBER}
CHARGE = {"corner": TEXT, "time_s": NUMBER, "vstore_v": NUMBER}


def read_table(path, columns):
    """The rows under a CSV's comment lines, each named column as text, a number, or a number that may be empty."""
    path = pathlib.Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path} holds no table")
    reader = csv.reader(lines)
    header = [name.strip() for name in next(reader)]
    if absent := [name for name in columns if name not in header]:
        raise ValueError(f"{path} has no column {', '.join(absent)}")
    rows = []
    for line, fields in enumerate(reader, 2):
        if len(fields) != len(header):
            raise ValueError(f"{path}, table line {line}: {len(fields)} fields against {len(header)} columns")
        record = dict(zip(header, (field.strip() for field in fields)))
        rows.append({name: value(path, line, name, record[name], kind) for name, kind in columns.items()})
    if not rows:
        raise ValueError(f"{path} has a header and no rows")
    return rows


def value(path, line, name, text, kind):
    if kind == TEXT:
        if name == "corner" and not text:
            raise ValueError(f"{path}, table line {line}: no corner")
        return text
    if kind == OPTIONAL and not text:
        return None
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"{path}, table line {line}: {name} is '{text}', not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{path}, table line {line}: {name} is {text}")
    return number


# A held run without a current must say why, so that a hole in the curve is never read as zero.
def read_held(path, columns):
    rows = read_table(path, columns)
    for line, row in enumerate(rows, 2):
        if row["iout_na"] is None and not row["missing"]:
            raise ValueError(f"{path}, table line {line}: no iout_na and no reason in missing")
        if row["iout_na"] is not None and row["missing"]:
            raise ValueError(f"{path}, table line {line}: iout_na beside a reason in missing")
    return rows


def by_corner(rows):
    named = [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]
    others = [corner for corner in dict.fromkeys(row["corner"] for row in rows) if corner not in CORNERS]
    return {corner: [row for row in rows if row["corner"] == corner] for corner in named + others}


def figure():
    return plt.subplots(figsize=SIZE_INCHES, dpi=DPI)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def measured(points, axis, unit, where, logarithmic=False):
    """The points with a held current to draw, in axis order, saying why any other is left out."""
    drawn = []
    for point in sorted(points, key=lambda point: point[axis]):
        if point["iout_na"] is None:
            print(f"plots: {where} at {point[axis]:g} {unit} not drawn, {point['missing']}")
        elif logarithmic and point["iout_na"] <= 0:
            print(f"plots: {where} at {point[axis]:g} {unit} not drawn on the log axis, {point['iout_na']:g} nA")
        else:
            drawn.append(point)
    return drawn


def held_power(rows, path):
    fig, axes = figure()
    for corner, points in by_corner(rows).items():
        drawn = measured(points, "prf_dbm", "dBm", f"{path.name}, {corner}", logarithmic=True)
        axes.semilogy([point["prf_dbm"] for point in drawn], [point["iout_na"] for point in drawn], "o-",
                      color=COLOURS.get(corner), label=corner)
    axes.axhline(HELD_LIMIT_NA, color="black", linestyle="--", linewidth=1, label=f"{HELD_LIMIT_NA} nA")
    axes.axvline(HELD_POWER_DBM, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Available power (dBm)")
    axes.set_ylabel(f"Held current at {HELD_VOLTAGE_V} V (nA)")
    axes.set_title("Held current against input power, extracted multiplier")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(fig, path)


def held_inductance(rows, path):
    fig, axes = figure()
    for corner, points in by_corner(rows).items():
        drawn = measured(points, "inductance_nh", "nH", f"{path.name}, {corner}")
        axes.plot([point["inductance_nh"] for point in drawn], [point["iout_na"] for point in drawn], "o-",
                  color=COLOURS.get(corner), label=corner)
    axes.axhline(HELD_LIMIT_NA, color="black", linestyle="--", linewidth=1, label=f"{HELD_LIMIT_NA} nA")
    axes.axvline(BUILT_INDUCTANCE_NH, color="grey", linestyle=":", linewidth=1, label=f"built, {BUILT_INDUCTANCE_NH} nH")
    axes.set_xlabel("Inductor (nH), Q of 40")
    axes.set_ylabel(f"Held current at {HELD_VOLTAGE_V} V (nA)")
    axes.set_title(f"Held current against the inductor, {HELD_POWER_DBM} dBm, extracted multiplier")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(fig, path)


def held_voltage(rows, path):
    fig, axes = figure()
    for corner, points in by_corner(rows).items():
        points = sorted(points, key=lambda point: point["vstore_v"])
        axes.plot([point["vstore_v"] for point in points], [point["iout_na"] for point in points], "o-",
                  color=COLOURS.get(corner), label=corner)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.axvline(HELD_VOLTAGE_V, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Storage voltage (V)")
    axes.set_ylabel("Held current (nA)")
    axes.set_title("Held current against storage voltage")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(fig, path)


def thresholds(rows, path):
    fig, axes = figure()
    corners = by_corner(rows)
    for place, (corner, points) in enumerate(corners.items()):
        nominal = [point for point in points if point["sample"] is None]
        samples = [point for point in points if point["sample"] is not None]
        colour = COLOURS.get(corner)
        if samples:
            axes.plot([place + 0.15] * len(samples), [point["vrise_v"] for point in samples], "o", color=colour,
                      alpha=0.5, markersize=4, markerfacecolor="none")
            axes.plot([place + 0.15] * len(samples), [point["vfall_v"] for point in samples], "s", color=colour,
                      alpha=0.5, markersize=4, markerfacecolor="none")
        if nominal:
            axes.plot([place - 0.15] * len(nominal), [point["vrise_v"] for point in nominal], "^", color=colour, markersize=9)
            axes.plot([place - 0.15] * len(nominal), [point["vfall_v"] for point in nominal], "v", color=colour, markersize=9)
    for level in RISE_WINDOW_V:
        axes.axhline(level, color="black", linestyle="--", linewidth=1)
    axes.axhline(FALL_MIN_V, color="grey", linestyle=":", linewidth=1)
    axes.set_xticks(range(len(corners)), list(corners))
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylabel("Storage voltage (V)")
    axes.set_title("Power-good thresholds, nominal (left) and mismatch samples (right)")
    axes.plot([], [], "k^", label="rising")
    axes.plot([], [], "kv", label="falling")
    axes.plot([], [], "k--", linewidth=1, label=f"rising window {RISE_WINDOW_V[0]} to {RISE_WINDOW_V[1]} V")
    axes.plot([], [], ":", color="grey", linewidth=1, label=f"falling at least {FALL_MIN_V} V")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize="small", loc="upper left")
    save(fig, path)


def charge(rows, path):
    fig, axes = figure()
    for corner, points in by_corner(rows).items():
        points = sorted(points, key=lambda point: point["time_s"])
        axes.plot([point["time_s"] for point in points], [point["vstore_v"] for point in points],
                  color=COLOURS.get(corner), label=corner)
    axes.set_xlabel("Time (s)")
    axes.set_ylabel("Storage voltage (V)")
    axes.set_title("Charge of a 10 uF storage capacitor")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(fig, path)


# csv, its columns, the reader, the drawing, whether it must be there
PLOTS = (
    ("held_power", HELD_POWER, read_held, held_power, True),
    ("held_inductance", HELD_INDUCTANCE, read_held, held_inductance, True),
    ("held_voltage", HELD_VOLTAGE, read_table, held_voltage, False),
    ("thresholds", THRESHOLDS, read_table, thresholds, False),
    ("charge", CHARGE, read_table, charge, False),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's PNGs from the CSVs in doc/data")
    parser.add_argument("--data", type=pathlib.Path, default=DOC / "data")
    parser.add_argument("--out", type=pathlib.Path, default=DOC)
    arguments = parser.parse_args(argv)
    failed = 0
    for name, columns, reader, draw, required in PLOTS:
        source, target = arguments.data / f"{name}.csv", arguments.out / f"{name}.png"
        if not source.is_file():
            print(f"plots: {source} is not there, {target.name} not drawn")
            failed += required
            continue
        try:
            draw(reader(source, columns), target)
        except ValueError as error:
            print(f"plots: {error}")
            failed += 1
            continue
        print(f"plots: {target} from {source}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
