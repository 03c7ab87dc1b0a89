import argparse
import pathlib
import sys

def run_seconds(run_folder, deck="run.sp", log="run.log"):
    deck = run_folder / deck
    log = run_folder / log
    for path in (deck, log):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{log} is older than its deck")
    return seconds


def bench_times(spec_folder):
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise ValueError(f"{spec_folder} is not a folder of signoff runs")
    times = {}
    for deck in sorted(spec_folder.glob("*/**/run.sp")):
        bench = deck.relative_to(spec_folder).parts[0]
        times.setdefault(bench, []).append((run_seconds(deck.parent), deck.parent.name))

    # A command bench leaves its command line when it starts and its output when it ends.
    for command in sorted(spec_folder.glob("*/**/command.log.cmd")):
        bench = command.relative_to(spec_folder).parts[0]
        seconds = run_seconds(command.parent, "command.log.cmd", "command.log")
        times.setdefault(bench, []).append((seconds, command.parent.name))
    if not times:
        raise ValueError(f"{spec_folder} holds no runs")
    return times


def summary(times):
    rows = []
    for bench, runs in sorted(times.items()):
        longest = max(runs)
        rows.append((bench, len(runs), sum(seconds for seconds, _ in runs), longest[0], longest[1]))
    return rows


def configuration_total(rows):
    return sum(total for _, _, total, _, _ in rows)


def two_core_wall_time(configurations):
    """make signoff on two cores runs the configurations in turn, each on both cores, so each takes
    about half its run time, or its longest run where that is longer."""
    if not configurations:
        raise ValueError("no configurations, so no estimate")
    return sum(max(total / 2, longest) for total, longest in configurations.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="run time of each bench from signoff run folders, "
                                                 "one folder for each configuration")
    parser.add_argument("spec_folders", nargs="+")
    arguments = parser.parse_args(argv)
    status = 0
    totals = {}
    longest_run = {}
    for spec_folder in arguments.spec_folders:
        configuration = pathlib.Path(spec_folder).resolve().parent.name
        try:
            if configuration in totals:
                raise ValueError(f"{configuration} is named twice")
            rows = summary(bench_times(spec_folder))
        except ValueError as error:
            print(f"cputime: {error}", file=sys.stderr)
            status = 1
            continue
        totals[configuration] = configuration_total(rows)
        longest_run[configuration] = max(row[3] for row in rows)
        print(f"{configuration}: {totals[configuration]:.1f} s in all")
        print(f"{'bench':<12} {'runs':>5} {'total_s':>9} {'longest_s':>10}  longest run")
        for bench, count, total, longest, where in rows:
            print(f"{bench:<12} {count:>5} {total:>9.1f} {longest:>10.1f}  {where}")
        print()

    # a sum over some of the configurations would read as the whole
    if status:
        print("cputime: no sum of all configurations, because one could not be read", file=sys.stderr)
        return status
    try:
        wall = two_core_wall_time({name: (totals[name], longest_run[name]) for name in totals})
    except ValueError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"all configurations: {sum(totals.values()):.1f} s in all")
    print(f"wall time on 2 cores: about {wall:.1f} s")
    print("On 2 cores make signoff runs the configurations in turn, each on both cores, so the wall time is "
          "roughly the sum of half of each configuration's run time, or of its longest run where that is longer.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
