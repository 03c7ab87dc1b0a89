import argparse
import csv
import pathlib
import re
import subprocess
import sys

from analysis.cputime import bench_times

CONFIG = "signoff/lesrec.toml"

# the detector benches and the parameter that holds each one's largest step
BENCHES = {"threshold": "tmax", "edges": "tmax", "draw": "tmax", "tap": "tmax", "startup": "tmax",
           "creep": "tmax", "quiescent": "tmax", "stress": "step", "loop": "points"}

# The tap bench's slow ramp at tt on its 10 pF store once stopped at the pg edge.
RECORDED = [("tap", "tap_slow_tt", ["--corner", "tt", "--at", "vstart=0", "--at", "vend=2.5", "--at", "tramp=1m"])]

# the reference's own configuration runs its start-up bench on the reference alone
OWN = [("signoff/reference.toml", "startup", "benches/reference_startup.sp", "reference_startup")]

# floors of the tolerance, by the unit that a row names
FLOORS = {"V": 0.5e-3, "mV": 0.5, "nA": 0.05, "dB": 0.05}
SHARE = 0.005

# the parameters that the robustness runs move, as they appear in a row's place
MOVED = re.compile(r"\s*\b(?:cstore|tedge|%s)=[^\s,]+" % "|".join(sorted(set(BENCHES.values()))))

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def deck_parameter(deck_text, name, source="the deck"):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{source}: {len(found)} .param lines for {name}, not one")
    return spice_number(found[0])


def variants(bench, deck_text):
    """The runs of one bench: as it stands, its store 1 % smaller and larger, and its largest step
    halved, with the guard's step at the edges. A bench without a store gets only the step."""
    step_name = BENCHES[bench]
    step = deck_parameter(deck_text, step_name, bench)
    halved = step * 2 if step_name == "points" else step / 2
    runs = [("nominal", {})]
    if re.search(r"^\.param\s+cstore\s*=", deck_text, re.MULTILINE | re.IGNORECASE):
        store = deck_parameter(deck_text, "cstore", bench)
        runs += [("store_low", {"cstore": f"{store * 0.99:.6g}"}), ("store_high", {"cstore": f"{store * 1.01:.6g}"})]
    halves = {step_name: f"{halved:.6g}"}
    if re.search(r"^\.param\s+tedge\s*=", deck_text, re.MULTILINE | re.IGNORECASE):
        halves["tedge"] = f"{deck_parameter(deck_text, 'tedge', bench) / 2:.6g}"
    runs.append(("step_half", halves))
    return runs


def read_values(path):
    """Row values of one signoff sim run, keyed by row and place, with the place's parameters
    that the robustness runs move taken out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where, value and unit columns")
        for line in reader:
            where = MOVED.sub("", line["where"]).strip()
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unreadable value in {line}") from None
            values[(line["row"], where)] = (value, line["unit"])
    return values


def stopped_runs(spec_folder):
    """The runs under a signoff sim folder whose ngspice log says that a simulation stopped."""
    spec_folder = pathlib.Path(spec_folder)
    logs = sorted(spec_folder.glob("*/*/run.log"))
    if not logs:
        raise ValueError(f"{spec_folder} holds no run logs")
    return [f"{log.parent.parent.name}/{log.parent.name}" for log in logs
            if re.search(r"Timestep too small|simulation\(s\) aborted", log.read_text(errors="replace"))]


def allowed(reference, unit):
    return max(SHARE * abs(reference), FLOORS.get(unit, 0.0))


def compare(reference, moved):
    """Each row of the reference against the moved run: the rows that the moved run lacks, and
    those that moved by more than the tolerance, each with its move."""
    missing = sorted(key for key in reference if key not in moved)
    outside = []
    worst = None
    for key, (value, unit) in sorted(reference.items()):
        if key not in moved:
            continue
        move = moved[key][0] - value
        share = abs(move) / allowed(value, unit) if allowed(value, unit) > 0 else (0.0 if move == 0 else float("inf"))
        if worst is None or share > worst[1]:
            worst = (key, share, move, unit)
        if share > 1:
            outside.append((key, move, unit))
    return missing, outside, worst


def simulate(root, config, bench, settings, cores, out, extra=()):
    command = ["signoff", "sim", "-j", str(cores), "--out", str(out), config, bench]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    command += list(extra)
    log_path = pathlib.Path(root) / f"{out}.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with log_path.open("w") as log:
        subprocess.run(command, cwd=root, stdout=log, stderr=subprocess.STDOUT)
    return pathlib.Path(root) / out / "spec"


def check_bench(root, bench, cores, folder, extra=(), name=None, config=CONFIG, deck=None):
    name = name or bench
    deck = (pathlib.Path(root) / (deck or f"benches/{bench}.sp")).read_text()
    results = {}
    lines = []
    seconds = 0.0
    status = 0
    for label, settings in variants(bench, deck):
        spec = simulate(root, config, bench, settings, cores, f"{folder}/{name}_{label}", extra)
        try:
            results[label] = read_values(spec / "values.csv")
            seconds += sum(run for runs in bench_times(spec).values() for run, _ in runs)
            stopped = stopped_runs(spec)
        except ValueError as error:
            lines.append(f"{name} {label}: no figures ({error})")
            results[label] = {}
            stopped = []
        if stopped:
            status = 1
            lines.append(f"{name} {label}: stopped runs {', '.join(stopped)}")
    nominal = results.get("nominal", {})
    status = status if nominal else 1
    for label, values in results.items():
        if label == "nominal":
            lines.append(f"{name} nominal: {len(values)} row values")
            continue
        missing, outside, worst = compare(nominal, values)
        if missing or outside:
            status = 1
        text = f"{name} {label}: {len(values)} row values, {len(missing)} missing, {len(outside)} outside"
        if worst:
            key, share, move, unit = worst
            text += f", largest move {move:+.4g} {unit} ({share:.2f} of the tolerance) in {key[0]} at {key[1]}"
        lines.append(text)
        lines += [f"  missing {key[0]} at {key[1]}" for key in missing]
        lines += [f"  outside {key[0]} at {key[1]}: {move:+.4g} {unit}" for key, move, unit in outside]
    lines.append(f"{name}: {seconds:.0f} s of run time")
    return status, lines, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="the detector benches with the store moved by 1 % and "
                                                 "the largest step halved, against the runs as they stand")
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--folder", default="build/robustness")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--copy", action="append", default=[], metavar="NAME:FOLDER:BENCH",
                        help="a patched copy of the tree and the bench to run in it")
    arguments = parser.parse_args(argv)
    status = 0
    report = []
    total = 0.0
    jobs = [(".", bench, bench, (), {}) for bench in arguments.benches]
    jobs += [(".", bench, name, extra, {}) for bench, name, extra in RECORDED if bench in arguments.benches]
    jobs += [(".", bench, name, (), {"config": config, "deck": deck}) for config, bench, deck, name in OWN
             if bench in arguments.benches]
    for copy in arguments.copy:
        name, folder, bench = copy.split(":")
        jobs.append((folder, bench, name, (), {}))
    for root, bench, name, extra, own in jobs:
        folder = arguments.folder if root == "." else "build/robustness"
        result, lines, seconds = check_bench(root, bench, arguments.cores, folder, extra, name, **own)
        status |= result
        total += seconds
        report += lines
        print("\n".join(lines), flush=True)
    report.append(f"total: {total:.0f} s of run time")
    print(report[-1])
    path = pathlib.Path(arguments.folder) / "report.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(report) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
