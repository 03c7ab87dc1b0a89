import math
import pathlib
import re
import subprocess

from analysis.edge_robustness import read_values, stopped_runs

CONFIG = "signoff/lesrec.toml"
SAMPLES = 30

DEVICES = re.compile(r"\b(?:sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|sg13_lv_pmos|rhigh|rppd|rsil|cap_cmim)\b")


def quiet(text, keep, keep_any=True):
    """The cell's text with mm_ok=0 on every device whose instance name keep does not match. Unless
    keep_any is false, keep must match one device or more."""
    lines = []
    kept = 0
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name.upper().startswith("X") and DEVICES.search(line):
            if re.fullmatch(keep, name, re.IGNORECASE):
                kept += 1
            else:
                if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                    raise ValueError(f"{name} already sets mm_ok")
                body, _, comment = line.partition(";")
                line = body.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        lines.append(line)
    if keep_any and not kept:
        raise ValueError(f"no device matches {keep}")
    return "\n".join(lines) + "\n"


def sample_values(values, row="pg_rise_mismatch"):
    """One row's figure in each mismatch sample, by sample, from read_values' result."""
    found = {where: value for (name, where), (value, _) in values.items() if name == row and "sample" in where}
    if not found:
        raise ValueError(f"no {row} samples in the run")
    return found


def sigma(values):
    """The sample standard deviation."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a sigma needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def pooled(sets):
    """The standard deviation pooled over several sets of samples, each about its own mean."""
    squares = 0.0
    freedom = 0
    for values in sets:
        values = list(values)
        squares += sigma(values) ** 2 * (len(values) - 1)
        freedom += len(values) - 1
    if freedom < 1:
        raise ValueError("nothing to pool")
    return math.sqrt(squares / freedom)


def threshold_samples(out, cores, seed=None, schematic=False, root="."):
    """The rising threshold of each ss_cold sample of the threshold bench, by sample, from one
    signoff sim run into out under root. A stopped run or a missing sample fails."""
    command = ["signoff", "sim", "-j", str(cores), "--out", str(out), CONFIG, "threshold", "--corner", "ss_cold"]
    if seed is not None:
        command += ["--seed", str(seed)]
    if schematic:
        command.append("--schematic")
    folder = pathlib.Path(root) / out
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{folder}.log", "w") as log:
        subprocess.run(command, cwd=root, stdout=log, stderr=subprocess.STDOUT)
    stopped = stopped_runs(folder / "spec")
    if stopped:
        raise ValueError(f"stopped runs {', '.join(stopped)}")
    samples = sample_values(read_values(folder / "spec/values.csv"))
    if len(samples) != SAMPLES:
        raise ValueError(f"{len(samples)} samples, not {SAMPLES}")
    return samples
