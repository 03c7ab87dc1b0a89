import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(text, wanted=None, source="the output"):
    """The figures that a bench prints as 'name = number': those named in wanted, a collection of
    names or a test of a name, or every one. A garbled or infinite number is an error, not a figure."""
    keep = wanted if wanted is None or callable(wanted) else wanted.__contains__
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or (keep is not None and not keep(match.group(1))):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{source}: unreadable figure {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}: figure not finite {line.strip()!r}")
        found[match.group(1)] = value
    return found
