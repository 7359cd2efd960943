"""Netlist copies with res_xhigh_po lengths scaled by the kit's temperature coefficient, and the
slow CM path's tails' VDS against their VDSAT in the runs made on them (make tc-crossings).

ngspice drops the coefficient of the kit's resistor card, so every resistor simulates at its
25 C value. A copy scales each body length by R(T)/R(25 C) at its corner's temperature and sheet
resistance, which the corner's own simulation then sees as the right resistance.

    python3 -m thamax.tc copies CONFIG OUT CORNER [CORNER ...] [--from CELL=NETLIST ...]
    python3 -m thamax.tc tails RUNS CORNER [CORNER ...]
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from thamax import spec

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
DEVICE = "sky130_fd_pr__res_xhigh_po"
LENGTH_LOSS = 0.0592
SHEET_FILES = {"high": "parameters_res_high.spice", "low": "parameters_res_low.spice", None: "parameters_res_nom.spice"}

# slow CM path's tails, read from an operating point of splitter_loops' settled deck
TAILS = {"xa1tail": "a1tail", "xcortail": "cortail"}
TAIL_PREFIX = "xota."
MOSFET = "msky130_fd_pr__nfet_01v8"


class TcError(Exception):
    """The kit card, a netlist or a run can't be read as needed; the message is one line."""


def body_coefficients(kit=KIT):
    """tc1 as (constant, per ohm of sheet resistance), tc2 and tnom of the resistor body."""
    text = (Path(kit) / "models_resistors.spice").read_text()
    number = r"(\d*\.?\d+(?:[eE][-+]?\d+)?)"
    match = re.search(r"\.model\s+resbody\s+r\s+tc1\s*=\s*\{\s*([-+]?)" + number + r"\s*([-+])\s*" + number + r"\s*\*\s*"
                      r"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}\s*tc2\s*=\s*([-+]?)" + number + r"\s*tnom\s*=\s*([-+]?\d+\.?\d*)", text)
    if not match:
        raise TcError(f"{kit}/models_resistors.spice: no resbody card of the form tc1 = {{a - b*rs}}")
    constant_sign, constant, sign, slope, tc2_sign, tc2, tnom = match.groups()
    return float(constant_sign + constant), float(sign + slope), float(tc2_sign + tc2), float(tnom)


def sheet_resistance(res_corner, kit=KIT):
    """res_xhigh_po's sheet resistance at a resistor corner, with the kit's corner factor of one."""
    name = SHEET_FILES.get(res_corner)
    if name is None:
        raise TcError(f"resistor corner {res_corner!r} is not high, low or nominal")
    text = (Path(kit) / name).read_text()
    match = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([.\d]+)\s*\+\s*corner_factor\s*\*\s*([-+]?[.\d]+)\s*\}", text)
    if not match:
        raise TcError(f"{kit}/{name}: no res_xhigh_po sheet resistance of the form {{a + corner_factor*b}}")
    return float(match.group(1)) + float(match.group(2))


def body_factor(temp, rs, coefficients):
    constant, slope, tc2, tnom = coefficients
    delta = temp - tnom
    return 1 + (constant + slope * rs) * delta + tc2 * delta * delta


def scaled_line(line, factor):
    """A res_xhigh_po line with its body length scaled, or the line as it was."""
    words = line.split()
    if len(words) < 5 or not words[4].lower().startswith(DEVICE):
        return line
    match = re.search(r"(?i)(\bl\s*=\s*)([.\d]+)", line)
    if not match:
        raise TcError(f"a {DEVICE} line gives no l: {line.strip()}")
    length = (float(match.group(2)) - LENGTH_LOSS) * factor + LENGTH_LOSS
    return line[:match.start(2)] + f"{length:.4f}" + line[match.end(2):]


def flattened(lines):
    """The netlist with every instance of a subcircuit of the same file written out in place.

    signoff treats a configured netlist as flat, as an extracted one is, and probes an inner net
    xdut.xa.first as xdut.xa_first, so the follower's nets take their instance's name as prefix.
    """
    joined = []
    for line in lines:
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    definitions, name = {}, None
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            definitions[name] = (words[2:], [])
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None and words and not words[0].startswith("*"):
            definitions[name][1].append(line)

    def expand(line):
        words = re.split(r"\s;|\s\$\s", line, maxsplit=1)[0].split()
        if len(words) < 2 or words[0][0].lower() != "x" or words[-1].lower() not in definitions:
            return [line]
        instance, nodes = words[0], words[1:-1]
        ports, body = definitions[words[-1].lower()]
        if len(nodes) != len(ports):
            raise TcError(f"{instance} gives {len(nodes)} nodes to a subcircuit of {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        result = []
        for inner in body:
            inner_words = re.split(r"\s;|\s\$\s", inner, maxsplit=1)[0].split()
            count = len(inner_words) - 1
            while count > 1 and "=" in inner_words[count]:
                count -= 1
            renamed = [f"{instance}_{inner_words[0]}"]
            renamed += [mapping.get(node, f"{instance}_{node}") for node in inner_words[1:count]]
            result.extend(expand(" ".join(renamed + inner_words[count:])))
        return result

    flat, inside = [], None
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        if inside is not None and any(inside in body_line.split()[-1:] for _, body in definitions.values() for body_line in body):
            if words and words[0].lower() == ".ends":
                inside = None
            continue
        flat.extend(expand(line))
        if words and words[0].lower() == ".ends":
            inside = None
    return flat


def write_copies(config, out, corners, sources=None, kit=KIT, root=spec.ROOT):
    tables = spec.load(config, root)
    table = {corner["name"]: corner for corner in tables.get("corner", [])}
    library = tables.get("library", {})
    pattern = library.get("schematic", "spice/{cell}.sp")
    coefficients = body_coefficients(kit)
    factors = {}
    for corner in corners:
        if corner not in table:
            raise TcError(f"{config}: no corner {corner}")
        factor = body_factor(float(table[corner]["temp"]), sheet_resistance(table[corner].get("res"), kit), coefficients)
        folder = Path(out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        for cell in library.get("cells", []):
            source = Path(root) / (sources or {}).get(cell, pattern.format(cell=cell))
            lines = [scaled_line(line, factor) for line in flattened(source.read_text().splitlines())]
            (folder / f"{cell}.sp").write_text("\n".join(lines) + "\n")
        factors[corner] = factor
    return factors


def tail_deck(settled_text):
    """The settled deck with an operating point that prints each tail's VDS and VDSAT."""
    lines = [line for line in settled_text.splitlines() if line.strip().lower() != ".end"]
    prints = []
    for device, node in TAILS.items():
        prints.append(f"print v({TAIL_PREFIX}{node}) @m.{TAIL_PREFIX}{device}.{MOSFET}[vdsat]")
    return "\n".join(lines + [".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""])


def tail_headroom(log_text):
    """VDS and VDSAT of each tail from the log of a tail deck."""
    found = {}
    for device, node in TAILS.items():
        vds = re.search(rf"^v\({re.escape(TAIL_PREFIX + node)}\)\s*=\s*(\S+)", log_text, re.M | re.I)
        vdsat = re.search(rf"^@m\.{re.escape(TAIL_PREFIX + device)}\.{MOSFET}\[vdsat\]\s*=\s*(\S+)", log_text, re.M | re.I)
        if not vds or not vdsat:
            raise TcError(f"no VDS or VDSAT of {device} in the log")
        try:
            found[device] = (float(vds.group(1)), float(vdsat.group(1)))
        except ValueError:
            raise TcError(f"{device}: unreadable VDS or VDSAT") from None
    return found


def check_tails(folder):
    """Runs the tail deck beside a splitter_loops run's settled deck and reads it."""
    folder = Path(folder)
    deck = folder / "tails.sp"
    deck.write_text(tail_deck((folder / "settled.sp").read_text()))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "tails.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TcError(f"{deck}: ngspice exited with {result.returncode}")
    return tail_headroom(result.stdout)


def main(argv):
    if len(argv) >= 5 and argv[1] == "copies":
        corners = [word for word in argv[4:] if "=" not in word and word != "--from"]
        sources = dict(word.split("=", 1) for word in argv[4:] if "=" in word)
        for corner, factor in write_copies(argv[2], argv[3], corners, sources).items():
            print(f"{corner}: res_xhigh_po bodies scaled by {factor:.4f}")
        return 0
    if len(argv) >= 4 and argv[1] == "tails":
        status = 0
        for corner in argv[3:]:
            for device, (vds, vdsat) in check_tails(Path(argv[2]) / corner).items():
                verdict = "saturated" if vds >= vdsat else "OUT OF SATURATION"
                print(f"{corner}: {device} VDS {1000 * vds:.0f} mV, VDSAT {1000 * vdsat:.0f} mV, {verdict}")
                status |= vds < vdsat
        return status
    print(__doc__.split("\n\n")[-1], file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, TcError, spec.SpecError) as error:
        sys.exit(f"tc: {error}")
