import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

from analysis.mismatch import pooled, quiet, threshold_samples

CELLS = ("reference", "threshold", "comparator", "switch")

# the devices whose mismatch each run keeps, by cell and instance name
GROUPS = {
    "reference PMOS diode": ("reference", r"XMP_DIODE\d+"),
    "reference PMOS output": ("reference", r"XMP_OUT\d+"),
    "reference NMOS diode": ("reference", r"XMN_DIODE\d+"),
    "reference NMOS pair": ("reference", r"XMN_PAIR\d+"),
    "reference PTAT resistor": ("reference", r"XR_PTAT\d+"),
    "reference start-up": ("reference", r"XM[NP]_(?:PULLUP|CUT|KICK|CLEAR|SENSE|BLEED)\d*"),
    "threshold PMOS mirror": ("threshold", r"XMP_REF\d+"),
    "threshold PTAT resistor": ("threshold", r"XR_PTAT_\w+"),
    "threshold NMOS diode": ("threshold", r"XMN_DIODE\d+"),
    "divider": ("threshold", r"X(?:MP_(?:TOP|MIDDLE|BOTTOM)|C_\w+)\d*"),
    "ready detector": ("threshold", r"XM[NP]_(?:SENSE|READY|BLEED)\d*"),
    "comparator pair": ("comparator", r"XMN_IN[PN]\w*"),
    "comparator loads and rest": ("comparator", r"X(?!MN_IN[PN])\w+"),
    "switch": ("switch", r"X\w+"),
}


def prepare(root, folder, keep):
    """A copy of the tree under folder whose cells keep the mismatch of keep alone, or of every
    device where keep is None."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(pathlib.Path(root) / name, target)
    guard = pathlib.Path(root) / "build/benches/edge_guard.osdi"
    if not guard.is_file():
        raise ValueError(f"{guard} is missing; run make guard")
    (folder / "build/benches").mkdir(parents=True, exist_ok=True)
    shutil.copy2(guard, folder / "build/benches/edge_guard.osdi")
    if keep is None:
        return
    cell, pattern = keep
    for name in CELLS:
        path = folder / f"circuits/{name}.spice"
        path.write_text(quiet(path.read_text(), pattern if name == cell else r"(?!)", keep_any=name == cell))


def main(argv=None):
    parser = argparse.ArgumentParser(description="each group's share of the rising threshold's spread at "
                                                 "ss_cold, from runs that keep one group's mismatch at a time")
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2])
    parser.add_argument("--folder", default="build/contributions")
    parser.add_argument("--groups", nargs="+", default=list(GROUPS))
    arguments = parser.parse_args(argv)
    jobs = [("all devices", None)] + [(name, GROUPS[name]) for name in arguments.groups]
    table = []
    status = 0
    for name, keep in jobs:
        folder = pathlib.Path(arguments.folder).resolve() / re.sub(r"\W+", "_", name)
        prepare(".", folder, keep)
        try:
            sets = [list(threshold_samples(f"seed_{seed}", arguments.cores, seed, schematic=True, root=folder).values())
                    for seed in arguments.seeds]
            figure = pooled(sets)
        except ValueError as error:
            print(f"{name}: no figure ({error})", flush=True)
            status = 1
            continue
        table.append((name, figure, sum(len(values) for values in sets)))
        print(f"{name}: {1000 * figure:.2f} mV over {table[-1][2]} samples", flush=True)
    if not table or table[0][0] != "all devices":
        return 1
    total = table[0][1]
    summed = math.sqrt(sum(figure ** 2 for _, figure, _ in table[1:]))
    lines = [f"{'group':28s} {'sigma_mv':>9s} {'share':>6s}"]
    for name, figure, count in table:
        lines.append(f"{name:28s} {1000 * figure:9.2f} {100 * figure ** 2 / total ** 2:5.1f}%")
    lines.append(f"{'groups in quadrature':28s} {1000 * summed:9.2f} {100 * summed ** 2 / total ** 2:5.1f}%")
    report = "\n".join(lines)
    print(report)
    (pathlib.Path(arguments.folder) / "report.txt").write_text(report + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
