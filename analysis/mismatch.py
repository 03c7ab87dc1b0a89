import math
import re

DEVICES = re.compile(r"\b(?:sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|sg13_lv_pmos|rhigh|rppd|rsil|cap_cmim)\b")


def quiet(text, keep):
    """The cell's text with mm_ok=0 on every device whose instance name keep does not match."""
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name.upper().startswith("X") and DEVICES.search(line) and not re.fullmatch(keep, name, re.IGNORECASE):
            if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                raise ValueError(f"{name} already sets mm_ok")
            body, _, comment = line.partition(";")
            line = body.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        lines.append(line)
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
