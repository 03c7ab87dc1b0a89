import argparse
import re

VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


# Magic writes wire capacitors as fixed values that do not follow the capacitor corner, so the
# corner's factor is put on them here and the cap_cmim devices are left as they are.
def scaled(line, factor):
    words = line.split()
    if not words or words[0][0] not in "cC":
        return line
    match = VALUE.match(words[3]) if len(words) > 3 else None
    if not match:
        raise ValueError(f"unreadable capacitor: {line.strip()}")
    number, suffix = match.groups()
    words[3] = f"{float(number) * factor:.6g}{suffix}"
    return " ".join(words) + "\n"


def main():
    parser = argparse.ArgumentParser(description="copy an extracted netlist with its wire capacitors scaled")
    parser.add_argument("source")
    parser.add_argument("factor", type=float)
    parser.add_argument("output")
    arguments = parser.parse_args()
    with open(arguments.source) as source:
        lines = [scaled(line, arguments.factor) for line in source]
    with open(arguments.output, "w") as output:
        output.writelines(lines)


if __name__ == "__main__":
    main()
