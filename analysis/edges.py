import os
import pathlib
import sys

# A signal leaves its rest once it is a quarter of the storage level away from it, and is
# back at rest within a fifth. The gap keeps a slow edge from counting twice.
AWAY = 0.25
BACK = 0.20

# Edges are counted only from this storage level up, where the detector has started and
# holds pg low. The run must rise past the highest rising threshold allowed and end below
# the lowest falling threshold allowed, or it has not crossed both.
COUNT_FROM = 0.8
TOP_AT_LEAST = 1.45
END_AT_MOST = 1.02

COLUMNS = ("time", "v(vstore)", "v(pg)", "v(xlesrec.xswitch.gate)")


def read_waveforms(path):
    """Columns of the bench's wrdata file by name, one list each."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    if tuple(names) != COLUMNS:
        raise ValueError(f"{path}: columns {names}, not {list(COLUMNS)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        for column, field in zip(columns, fields):
            column.append(float(field))
    if len(columns[0]) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise ValueError(f"{path}: time does not rise")
    return dict(zip(names, columns))


def departures(signal, rail, rest):
    """How often signal leaves its rest, a share of rail (0 or 1), how often it comes back, and
    the storage level where it first leaves (None if it never does). The count starts at rest,
    so a signal away from it at the first counted point has left once."""
    left = returned = 0
    first = None
    away = False
    for level, storage in zip(signal, rail):
        if storage < COUNT_FROM:
            continue
        distance = abs(level / storage - rest)
        if not away and distance > AWAY:
            away = True
            left += 1
            if first is None:
                first = storage
        elif away and distance < BACK:
            away = False
            returned += 1
    return left, returned, first


def edges(waves):
    rail = waves["v(vstore)"]
    if max(rail) < TOP_AT_LEAST:
        raise ValueError(f"the store peaks at {max(rail):.4g} V, under {TOP_AT_LEAST} V")
    if rail[-1] > END_AT_MOST:
        raise ValueError(f"the store ends at {rail[-1]:.4g} V, over {END_AT_MOST} V")
    pg_rises, pg_falls, pg_first = departures(waves["v(pg)"], rail, 0)
    closings, openings, _ = departures(waves["v(xlesrec.xswitch.gate)"], rail, 1)
    counts = {"pg_rises": pg_rises, "pg_falls": pg_falls, "switch_closings": closings, "switch_openings": openings}
    if pg_first is not None:
        counts["vstore_at_first_rise_v"] = round(pg_first, 5)
    return counts


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        counts = edges(read_waveforms(folder / "edges.data"))
    except (OSError, ValueError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
