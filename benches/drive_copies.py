"""Write a copy of a deck with bench copies of one of the follower's pfets, sized as its line in the netlist.

    python3 drive_copies.py [--device NAME] [--circuit] NETLIST DECK COPY NAME DRAIN GATE [NAME DRAIN GATE ...]

Each copy is the device of the one xdrive line in NETLIST (or of the line that --device names) with
its parameters as written, its drain and gate on the nodes given and its source and bulk on vdd.
The lines go in ahead of the control section, so a copy made from COPY by nodesets.py holds them
too. With --circuit the copy has no control section, so the deck that wrote it can source it.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from nodesets import circuit_only  # noqa: E402

DEVICE = "xdrive"


class CopyError(Exception):
    """The netlist gives no single device of that name to copy; the message is one line."""


def logical_lines(text):
    """SPICE lines with their + continuations joined and comments removed."""
    lines = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def drive_device(netlist_text, device=DEVICE):
    """Model and parameters of the device's line, whose source and bulk must be vdd."""
    found = [line.split() for line in logical_lines(netlist_text) if line.split()[0].lower() == device]
    if len(found) != 1:
        raise CopyError(f"the netlist has {len(found)} {device} lines, not one")
    words = found[0]
    if len(words) < 6:
        raise CopyError(f"the {device} line has no model after its four nodes")
    _, _, _, source, bulk, model, *parameters = words
    if (source.lower(), bulk.lower()) != ("vdd", "vdd"):
        raise CopyError(f"{device} has its source and bulk on {source} and {bulk}, and the bench copies sit on vdd")
    if not any(re.match(r"(?i)w\s*=", word) for word in parameters):
        raise CopyError(f"the {device} line gives no w")
    return model, parameters


def copy_lines(netlist_text, copies, device=DEVICE):
    model, parameters = drive_device(netlist_text, device)
    return [" ".join([name, drain, gate, "vdd", "vdd", model, *parameters]) for name, drain, gate in copies]


def with_copies(deck_text, lines):
    """The deck with the lines just ahead of its .control, or of its .end where it has none."""
    for marker in (r"^\.control\b", r"^\.end\s*$"):
        match = re.search(marker, deck_text, re.I | re.M)
        if match:
            return deck_text[:match.start()] + "\n".join(lines) + "\n" + deck_text[match.start():]
    raise CopyError("the deck has no .control and no .end")


USAGE = "usage: drive_copies.py [--device NAME] [--circuit] NETLIST DECK COPY NAME DRAIN GATE [NAME DRAIN GATE ...]"


def main(argv):
    words, device, circuit = list(argv[1:]), DEVICE, False
    while words and words[0].startswith("--"):
        option = words.pop(0)
        if option == "--device" and words:
            device = words.pop(0).lower()
        elif option == "--circuit":
            circuit = True
        else:
            sys.exit(USAGE)
    if len(words) < 6 or (len(words) - 3) % 3:
        sys.exit(USAGE)
    netlist, deck, copy = words[:3]
    copies = [tuple(words[index:index + 3]) for index in range(3, len(words), 3)]
    try:
        with open(netlist, errors="replace") as handle:
            lines = copy_lines(handle.read(), copies, device)
        with open(deck, errors="replace") as handle:
            text = with_copies(handle.read(), lines)
    except (OSError, CopyError) as error:
        sys.exit(f"drive_copies.py: {error}")
    if circuit:
        text = circuit_only(text).rstrip("\n") + "\n.end\n"
    with open(copy, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
