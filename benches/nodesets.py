"""Write a copy of a deck whose nodesets are the node voltages of one point of its own run.

A loop bench runs a transient or a dc sweep, writes it as an ASCII raw file and calls this
script from its control section, then sources the copy, so the small-signal runs start from
a state the circuit really reaches and never from a false state of the poly resistors.

    python3 nodesets.py DECK RAW POINT COPY

POINT is the time (transient) or the swept value (dc) of the point taken; the nearest
stored point is used.
"""

import re
import sys


def read_raw(path):
    """Return the variable names, their kinds and the rows of an ngspice ASCII raw file."""
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    names, kinds, rows, count = [], [], [], None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise ValueError(f"{path}: no variable count before the variable list")
            for offset in range(1, count + 1):
                fields = lines[index + offset].split()
                names.append(fields[1])
                kinds.append(fields[2] if len(fields) > 2 else "")
            index += count
        elif line.startswith("Values:"):
            values = " ".join(lines[index + 1:]).split()
            if count is None or not names:
                raise ValueError(f"{path}: values before any variable list")
            step = count + 1
            if len(values) % step:
                raise ValueError(f"{path}: the values stop in the middle of a point")
            for start in range(0, len(values), step):
                rows.append([float(value.split(",")[0]) for value in values[start + 1:start + step]])
            break
        index += 1
    if not rows:
        raise ValueError(f"{path}: no data points")
    return names, kinds, rows


def nodeset_lines(names, kinds, rows, scale):
    """One .nodeset line for each node voltage at the point nearest to scale."""
    point = min(rows, key=lambda row: abs(row[0] - scale))
    lines = []
    for name, kind, value in zip(names[1:], kinds[1:], point[1:]):
        # node voltages only: device internals carry a '#', vectors of the deck's own '@'
        if kind != "voltage" or "#" in name or name.startswith("@"):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        lines.append(f".nodeset v({node})={value:.6g}")
    if not lines:
        raise ValueError("the raw file holds no node voltage")
    return lines


def circuit_only(deck_text):
    """The deck without its control section, so sourcing it only loads the circuit."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", "", deck_text)
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    return text


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: nodesets.py DECK RAW POINT COPY")
    deck, raw, scale, copy = argv[1], argv[2], float(argv[3]), argv[4]
    names, kinds, rows = read_raw(raw)
    with open(deck, errors="replace") as handle:
        text = circuit_only(handle.read())
    with open(copy, "w") as handle:
        handle.write(text.rstrip("\n") + "\n")
        handle.write("\n".join(nodeset_lines(names, kinds, rows, scale)) + "\n.end\n")


if __name__ == "__main__":
    main(sys.argv)
