import argparse
import pathlib
import re
import sys

from analysis.figures import printed

NUMBER = r"-?[0-9]+(?:\.[0-9]*)?"
RUN = re.compile(rf"^(?P<corner>[a-z0-9_]+?)_prf_dbm_(?P<level>{NUMBER})(?:_start_offset_(?P<offset>{NUMBER}))?$")
DIODE_LIMIT = 1.65
STORAGE_LIMIT = 2.5


def figures(log):
    log = pathlib.Path(log)
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    return printed(log.read_text(), source=str(log))


def point(log):
    return point_from(figures(log))


def point_from(values):
    """One run's end figures, settled or not; vstore and vdiode are None for a run that printed neither."""
    return {
        "settled": "vstore_v" in values and "vdiode_max_v" in values,
        "vstore": values.get("vstore_v", values.get("vstore_unsettled_v")),
        "vdiode": values.get("vdiode_max_v", values.get("vdiode_unsettled_v")),
        "vstart": values.get("vstart_v"),
        "windows": values.get("windows_run"),
        "drift_mv": values.get("vstore_drift_mv"),
        "worst_diode": values.get("worst_diode"),
        "vrf_peak": values.get("vrf_peak_v"),
    }


def collect(root):
    """Every run log under root, by corner, input power and start offset."""
    root = pathlib.Path(root)
    if not root.is_dir():
        raise ValueError(f"{root} is not a folder of strong-field runs")
    runs = {}
    for log in sorted(root.glob("*/spec/strongfield/*/run.log")):
        match = RUN.match(log.parent.name)
        if not match:
            raise ValueError(f"{log.parent} is not named CORNER_prf_dbm_LEVEL[_start_offset_OFFSET]")
        key = (match["corner"], float(match["level"]), float(match["offset"] or 0))
        if key in runs:
            raise ValueError(f"{log} repeats {key}")
        runs[key] = point(log)
    return runs


def bracket(under, over):
    """Whether the runs from under and over the level end either side of it: the run from under
    ends rising or settled, the run from over ends falling or settled, and over ends higher."""
    if not under or not over or under["vstore"] is None or over["vstore"] is None:
        return False
    if under["drift_mv"] is None or over["drift_mv"] is None:
        return False
    rising = under["settled"] or under["drift_mv"] >= 0
    falling = over["settled"] or over["drift_mv"] <= 0
    return rising and falling and over["vstore"] >= under["vstore"]


def crossing(levels, values, limit):
    """The input power where values first reach limit, linear in dBm between recorded points.

    Returns (level, below, above), where below and above are the bracketing input powers.
    Level is None when the first point is already at the limit (above is that point) or when
    no point reaches it (below is the last point)."""
    pairs = sorted((level, value) for level, value in zip(levels, values) if value is not None)
    if not pairs:
        return None, None, None
    if pairs[0][1] >= limit:
        return None, None, pairs[0][0]
    for (low, low_value), (high, high_value) in zip(pairs, pairs[1:]):
        if high_value >= limit:
            level = low + (limit - low_value)*(high - low)/(high_value - low_value)
            return level, low, high
    return None, pairs[-1][0], None


def between(levels, values, level):
    """The value at level, linear in dBm between the recorded points either side."""
    pairs = sorted((point_level, value) for point_level, value in zip(levels, values) if value is not None)
    for (low, low_value), (high, high_value) in zip(pairs, pairs[1:]):
        if low <= level <= high:
            return low_value + (level - low)*(high_value - low_value)/(high - low)
    return None


def describe(name, result):
    level, below, above = result
    if level is not None:
        return f"{name} at {level:.2f} dBm, between the points at {below:g} and {above:g} dBm"
    if above is not None:
        return f"{name} already at the lowest point, {above:g} dBm"
    if below is not None:
        return f"{name} not reached up to the highest point, {below:g} dBm"
    return f"{name}: no point"


def text(value, digits=4):
    return f"{value:.{digits}f}" if value is not None else "none"


def report(runs, corners, levels, offset):
    """A table for each corner with the ends of the runs from under and from over, and the crossings.
    The runs from over bound the level and the diode voltage from above, those from under from below."""
    lines = []
    failed = []
    for corner in corners:
        lines.append(corner)
        lines.append(f"  {'Pa_dbm':>7} {'vstore_under':>13} {'vstore_over':>12} {'vdiode_under':>13} "
                     f"{'vdiode_over':>12} {'diode':>6} {'vrf_peak_v':>11}  state")
        under_series = []
        over_series = []
        for level in levels:
            under = runs.get((corner, float(level), 0.0))
            over = runs.get((corner, float(level), float(offset)))
            for name, run in (("from under", under), ("from over", over)):
                if run is None:
                    failed.append(f"{corner} {level:g} dBm {name}: no run log")
                elif run["vstore"] is None or run["vdiode"] is None:
                    failed.append(f"{corner} {level:g} dBm {name}: no figures")
            held = bracket(under, over)
            if not held and all(run and run["vstore"] is not None for run in (under, over)):
                failed.append(f"{corner} {level:g} dBm: the two runs do not bracket the level")
            state = "bracketed" if held else "not bracketed"
            state += "".join(f", {name} settled" for name, run in (("under", under), ("over", over))
                             if run and run["settled"])
            under = under or {}
            over = over or {}
            lines.append(f"  {level:>7g} {text(under.get('vstore')):>13} {text(over.get('vstore')):>12} "
                         f"{text(under.get('vdiode')):>13} {text(over.get('vdiode')):>12} "
                         f"{over.get('worst_diode') or 0:>6.0f} {text(over.get('vrf_peak')):>11}  {state}")
            under_series.append((level, under.get("vstore") if held else None, under.get("vdiode") if held else None))
            over_series.append((level, over.get("vstore") if held else None, over.get("vdiode") if held else None))
        for name, series in (("from over", over_series), ("from under", under_series)):
            recorded = [level for level, _, _ in series]
            vstore = [value for _, value, _ in series]
            vdiode = [value for _, _, value in series]
            lines.append(f"  {name}: " + describe(f"largest lv diode voltage {DIODE_LIMIT} V",
                                                  crossing(recorded, vdiode, DIODE_LIMIT)))
            storage = crossing(recorded, vstore, STORAGE_LIMIT)
            lines.append(f"  {name}: " + describe(f"vstore {STORAGE_LIMIT} V", storage))
            if storage[0] is not None:
                diode = between(recorded, vdiode, storage[0])
                if diode is not None:
                    lines.append(f"  {name}: largest lv diode voltage there {diode:.3f} V")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="open-circuit storage level and lv diode stress against input power")
    parser.add_argument("root", help="folder holding one signoff sim output folder for each run")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--levels", nargs="+", type=float, required=True)
    parser.add_argument("--offset", type=float, required=True, help="start offset of the runs from over the level")
    arguments = parser.parse_args(argv)
    try:
        runs = collect(arguments.root)
    except ValueError as error:
        print(f"strong_field: {error}", file=sys.stderr)
        return 1
    lines, failed = report(runs, arguments.corners, sorted(arguments.levels), arguments.offset)
    print("\n".join(lines))
    for line in failed:
        print(f"strong_field: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
