#!/usr/bin/env python3
"""Layout of thamax_core in klayout.db, drawn from the sizes in spice/thamax_core.sp."""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "thamax_core.sp"
TARGET = ROOT / "build" / "gds" / "thamax_core.gds"
TOP = "thamax_core"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "urpm": (79, 20),
    "met2_label": (69, 5), "met3_pin": (70, 16), "met3_label": (70, 5),
}

# sizes and spacings in nm
LICON = 170
LICON_PITCH = 340
LICON_GATE = 55
DIFF_ENCLOSE = 60
TAP_ENCLOSE = 120
END = LICON_GATE + LICON + DIFF_ENCLOSE
GAP = 2 * LICON_GATE + LICON
POLY_SPACE = 210
POLY_ENDCAP = 150
HEAD_MIN = LICON + 2 * 50
MCON = 170
MCON_PITCH = 360
STRAP = 260
STRAP_SPACE = 400
VIA = 150
VIA2 = 200
VIA3 = 200
DIFF_SPACE = 270
TAP_WIDTH = LICON + 2 * DIFF_ENCLOSE
TAP_GAP = 400
STRIP = 410
IMPLANT = 125
NWELL_MARGIN = 1000
NWELL_SPACE = 1400
TRACK = 300
TRACK_PITCH = 800
TRACK_SPACE = 400
TRACK_END = 250
CHANNEL_MARGIN = 550
ROW_GAP = 600
TRUNK = 400
TRUNK_PITCH = 700
TRUNK_STEP = 100
PIN = 600
GROUP_GAP = 1200
SEGMENT_GAP = 2500
LONGEST_ROW = 130000
CLUSTER_GAP = 20000
SHIFTS = 40
SHIFT_STEP = 100
FOOT_CUTS = 2

# gate head above the diffusion top (y = 0)
HEAD_POLY = (220, 550)
HEAD_CUT = (300, 470)
HEAD_LI = (210, 560)
HEAD_NPC = (200, 570)
HEAD_METAL = 240

# res_xhigh_po contact heads
RES_HEAD = 2080
RES_SLOT = 190
RES_SLOT_SPACE = 350
RES_LI = 2160
URPM_MIN = 1270

# cap_mim_m3_1
MIM_PLATE = 200
MIM_CUT_PITCH = 400
MIM_CUT_INSET = 300
MIM_TOP_INSET = 150
MIM_CLEAR = 2000
MIM_STRAP = 600
MIM_STRAP_SPACE = 400
MIM_SPACE = 2500


def nm(microns):
    return int(round(float(microns) * 200)) * 5


def snap(value):
    return int(round(value / 5)) * 5


# schematic

@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    def size(self, key):
        return spice_number(self.params[key])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.lower())
    return float(match[1]) * scale.get(match[2], 1.0)


def read_schematic(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "devices": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() in "xc":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current["devices"].append(Device(words[0], plain[:-1], plain[-1], params))
    return subckts


def flatten(subckts):
    """The top cell's ports and {name: Device}, with inner nets named instance_net."""
    flat = {}
    for device in subckts[TOP]["devices"]:
        if device.name.lower().startswith("cw"):
            continue
        if device.model not in subckts:
            flat[device.name] = device
            continue
        inner = subckts[device.model]
        ports = dict(zip(inner["ports"], device.nets))
        for part in inner["devices"]:
            if not part.name.lower().startswith("cw"):
                nets = [ports.get(net, f"{device.name}_{net}") for net in part.nets]
                flat[f"{device.name}_{part.name}"] = Device(f"{device.name}_{part.name}", nets, part.model, part.params)
    return subckts[TOP]["ports"], flat


# pieces of drawing

@dataclass
class Terminal:
    net: str
    x: int
    y: int
    side: str
    metal: str = "met1"


@dataclass
class Piece:
    shapes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def extent(self, *layers):
        box = db.Box()
        for layer, shape in self.shapes:
            if not layers or layer in layers:
                box += shape.bbox()
        return box

    def moved(self, dx, dy):
        other = Piece()
        other.shapes = [(layer, box.moved(dx, dy)) for layer, box in self.shapes]
        other.terminals = [Terminal(t.net, t.x + dx, t.y + dy, t.side, t.metal) for t in self.terminals]
        return other

    def flipped(self):
        """Mirrored about y = 0, so that a row's gate side faces down."""
        other = Piece()
        other.shapes = [(layer, db.Box(box.left, -box.top, box.right, -box.bottom)) for layer, box in self.shapes]
        other.terminals = [Terminal(t.net, t.x, -t.y, "down" if t.side == "up" else "up", t.metal) for t in self.terminals]
        return other

    def merge(self, other):
        self.shapes += other.shapes
        self.terminals += other.terminals


def centres(low, high, size, pitch):
    """Centres of as many cuts of size as fit between low and high at pitch, centred."""
    count = max(1, (high - low - size) // pitch + 1)
    first = snap((low + high - (count - 1) * pitch) / 2)
    return [first + n * pitch for n in range(count)]


def square(piece, layer, x, y, size):
    piece.add(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def contact_column(piece, x, bottom, top, net, enclose=DIFF_ENCLOSE, metal=True, tie=None, foot_only=False):
    """licons and li over a diffusion column, then either mcons and met1 with a terminal at
    its foot (with foot_only, met1 at the foot alone), or (without metal) li down to the tap
    strip's li at y = tie."""
    licons = centres(bottom + enclose, top - enclose, LICON, LICON_PITCH)
    for y in licons:
        square(piece, "licon", x, y, LICON)
    li_bottom, li_top = licons[0] - LICON // 2 - 80, licons[-1] + LICON // 2 + 80
    piece.add("li", x - LICON // 2, li_bottom if tie is None else min(li_bottom, tie), x + LICON // 2, li_top)
    if not metal:
        return
    mcons = centres(li_bottom, min(li_top, top - 100), MCON, MCON_PITCH)
    if foot_only:
        mcons = mcons[:FOOT_CUTS]
    for y in mcons:
        square(piece, "mcon", x, y, MCON)
    foot = mcons[0] - MCON // 2 - 60
    piece.add("met1", x - STRAP // 2, foot, x + STRAP // 2, mcons[-1] + MCON // 2 + 60)
    piece.terminals.append(Terminal(net, x, foot, "down"))


# MOS rows

@dataclass
class Unit:
    """Fingers of one device side by side: columns c0 g1 c1 ... gk ck, gates joined in one head."""
    columns: list
    gate: str
    fingers: int
    width: int
    length: int

    def flipped(self):
        return Unit(self.columns[::-1], self.gate, self.fingers, self.width, self.length)

    def overhang(self):
        """How far the gate head reaches beyond the outer gate edges."""
        span = self.fingers * self.length + (self.fingers - 1) * GAP
        return max(0, (HEAD_MIN - span + 1) // 2)


def mos_units(device, even=False):
    """Split a MOS into units of two fingers around a shared drain, or of one finger.

    With even, the unit count is made even, so that an array row holds the same number of
    units of each device, and a device can be split between two places.
    """
    drain, gate, source, _ = device.nets
    fingers = int(device.params.get("nf", 1))
    width, length = nm(device.size("w") / fingers), nm(device.size("l"))
    if fingers % 2 == 0 and (not even or fingers % 4 == 0):
        return [Unit([source, drain, source], gate, 2, width, length) for _ in range(fingers // 2)]
    if even and fingers % 2:
        # An odd finger count is drawn as twice as many half-width fingers; LVS sums the widths.
        fingers, width = 2 * fingers, nm(device.size("w") / (2 * fingers))
    return [Unit([source, drain], gate, 1, width, length) for _ in range(fingers)]


def dummy_of(unit, rail):
    return Unit([rail, rail], rail, 1, unit.width, unit.length)


def oriented(units):
    """Flip single-finger units so that neighbours share a diffusion column where they can."""
    result = []
    for n, unit in enumerate(units):
        if unit.fingers == 1:
            before = result[-1].columns[-1] if result else None
            after = units[n + 1].columns if n + 1 < len(units) else []
            unit = max([unit, unit.flipped()], key=lambda u: 2 * (u.columns[0] == before) + (u.columns[-1] in after))
        result.append(unit)
    return result


def islands_of(units):
    islands = []
    for unit in oriented(units):
        last = islands[-1][-1] if islands else None
        if last and last.columns[-1] == unit.columns[0] and last.width == unit.width:
            islands[-1].append(unit)
        else:
            islands.append([unit])
    return islands


def draw_island(piece, units, x, rail, rail_metal, tie, foot_only):
    """One diffusion with its gates, contacts and heads from x; returns its right edge and heads.

    Each head comes with the x of the column on its unit's left, where a dummy's gate is tied.
    """
    width, heads, left = units[0].width, [], x

    def column(cx, net):
        metal = rail_metal or net != rail
        contact_column(piece, cx, -width, 0, net, metal=metal, tie=None if metal else tie, foot_only=foot_only)
        return cx

    before = column(x + DIFF_ENCLOSE + LICON // 2, units[0].columns[0])
    x += END
    for n, unit in enumerate(units):
        first = x
        for finger in range(unit.fingers):
            piece.add("poly", x, -width - POLY_ENDCAP, x + unit.length, HEAD_POLY[0])
            x += unit.length
            if finger + 1 < unit.fingers:
                column(x + GAP // 2, unit.columns[finger + 1])
                x += GAP
        heads.append((snap((first + x) / 2), max(x - first, HEAD_MIN), unit.gate, before if unit.columns[0] == rail else None))
        if n + 1 < len(units):
            gap = max(GAP, POLY_SPACE + unit.overhang() + units[n + 1].overhang())
            gap += gap % 10
            before = column(x + gap // 2, unit.columns[-1])
            x += gap
    column(x + LICON_GATE + LICON // 2, units[-1].columns[-1])
    x += END
    piece.add("diff", left, -width, x, 0)
    return x, heads


def draw_head(piece, centre, span, gate, metal=True, terminal=True):
    piece.add("poly", centre - span // 2, HEAD_POLY[0], centre + span // 2, HEAD_POLY[1])
    middle = (HEAD_CUT[0] + HEAD_CUT[1]) // 2
    square(piece, "licon", centre, middle, LICON)
    piece.add("li", centre - LICON // 2, HEAD_LI[0], centre + LICON // 2, HEAD_LI[1])
    if not metal:
        return
    square(piece, "mcon", centre, middle, MCON)
    piece.add("met1", centre - STRAP // 2, HEAD_METAL, centre + STRAP // 2, middle + MCON // 2 + 60)
    if terminal:
        piece.terminals.append(Terminal(gate, centre, middle + MCON // 2 + 60, "up"))


def draw_bar(piece, left, right):
    """met1 along neighbouring heads of one gate, so that they share a single strap."""
    middle = (HEAD_CUT[0] + HEAD_CUT[1]) // 2
    piece.add("met1", left - STRAP // 2, HEAD_METAL, right + STRAP // 2, middle + MCON // 2 + 60)


def tie_head(piece, centre, column):
    """A dummy's gate tied in li to the rail column on its left, so it needs no rail track."""
    piece.add("li", column - LICON // 2, -100, column + LICON // 2, HEAD_LI[1])
    piece.add("li", column - LICON // 2, HEAD_LI[0], centre + LICON // 2, HEAD_LI[1])


def draw_tap(piece, x, bottom, kind, rail, metal=True):
    piece.add("tap", x, bottom, x + TAP_WIDTH, 0)
    implant = "psdm" if kind == "n" else "nsdm"
    piece.add(implant, x - IMPLANT, bottom - IMPLANT, x + TAP_WIDTH + IMPLANT, IMPLANT)
    contact_column(piece, x + TAP_WIDTH // 2, bottom, 0, rail, enclose=TAP_ENCLOSE, metal=metal)
    return x + TAP_WIDTH


def draw_strip(piece, left, right, top, kind):
    """A tap along the row's foot, joined in li to the end taps, so that no diffusion is far from a tap."""
    piece.add("tap", left, top - STRIP, right, top)
    implant = "psdm" if kind == "n" else "nsdm"
    piece.add(implant, left - IMPLANT, top - STRIP - IMPLANT, right + IMPLANT, top + IMPLANT)
    middle = top - STRIP // 2
    inset = TAP_WIDTH // 2 + LICON // 2 + LICON_PITCH - LICON
    for x in centres(left + inset, right - inset, LICON, LICON_PITCH):
        square(piece, "licon", x, middle, LICON)
    piece.add("li", left + DIFF_ENCLOSE, middle - LICON // 2, right - DIFF_ENCLOSE, middle + LICON // 2)


def mos_row(units, kind, rail, rail_metal=True, taps=("left", "right"), foot_only=False):
    """A row of MOS units with its diffusion top at y = 0 and a tap at each end.

    Without rail_metal, columns on the rail (dummies) reach the tap strip in li and get no
    met1; taps names the end taps that get met1. With foot_only, the columns carry met1 at their
    foot alone, which keeps met1 from running beside the neighbouring column along the finger.
    """
    piece = Piece()
    height = max(unit.width for unit in units)
    foot = -height - TAP_GAP - STRIP
    tie = foot + STRIP // 2 - LICON // 2
    x = draw_tap(piece, 0, foot, kind, rail, "left" in taps) + TAP_GAP
    start, heads = x, []
    for island in islands_of(units):
        x, more = draw_island(piece, island, x, rail, rail_metal, tie, foot_only)
        heads += more
        x += DIFF_SPACE
    end = x - DIFF_SPACE
    groups = []
    for head in heads:
        tied = head[2] == rail and head[3] is not None
        if tied:
            draw_head(piece, head[0], head[1], head[2], metal=False)
            tie_head(piece, head[0], head[3])
            groups.append([])
        elif groups and groups[-1] and groups[-1][-1][2] == head[2]:
            groups[-1].append(head)
        else:
            groups.append([head])
    for group in filter(None, groups):
        middle = group[len(group) // 2]
        for centre, span, gate, _ in group:
            draw_head(piece, centre, span, gate, terminal=centre == middle[0])
        if len(group) > 1:
            draw_bar(piece, group[0][0], group[-1][0])
    piece.add("npc", min(c - s // 2 for c, s, _, _ in heads) - 100, HEAD_NPC[0], max(c + s // 2 for c, s, _, _ in heads) + 100, HEAD_NPC[1])
    implant = "nsdm" if kind == "n" else "psdm"
    piece.add(implant, start - IMPLANT, -height - IMPLANT, end + IMPLANT, IMPLANT)
    x = draw_tap(piece, end + TAP_GAP, foot, kind, rail, "right" in taps)
    draw_strip(piece, 0, x, foot + STRIP, kind)
    return piece


# passives

def resistor(device):
    """res_xhigh_po, vertical, its top at y = 0: the first net on the top head."""
    top_net, bottom_net = device.nets[:2]
    width, length = nm(device.size("w")), nm(device.size("l"))
    total = length + 2 * RES_HEAD
    piece = Piece()
    piece.add("poly", 0, -total, width, 0)
    piece.add("polyres", 0, -total + RES_HEAD, width, -RES_HEAD)
    marker = max(200, snap((URPM_MIN - width) / 2 + 2))
    piece.add("urpm", -marker, -total - 200, width + marker, 200)
    piece.add("psdm", -110, -total - 110, width + 110, 110)
    piece.add("npc", -95, -total - 95, width + 95, 95)
    slots = centres(80, width - 80, RES_SLOT, RES_SLOT + RES_SLOT_SPACE)
    for y_far, y_near, net, side in ((0, -RES_HEAD, top_net, "up"), (-total, -total + RES_HEAD, bottom_net, "down")):
        sign = -1 if side == "up" else 1
        for x in slots:
            piece.add("licon", x - RES_SLOT // 2, y_far + sign * 80, x + RES_SLOT // 2, y_near)
        li_near = y_far + sign * RES_LI
        piece.add("li", 0, y_far, width, li_near)
        rows = centres(min(y_far, li_near) + 100, max(y_far, li_near) - 100, MCON, MCON_PITCH)
        columns = centres(80, width - 80, MCON, MCON_PITCH)
        for y in rows:
            for x in columns:
                square(piece, "mcon", x, y, MCON)
        low, high = rows[0] - MCON // 2 - 60, rows[-1] + MCON // 2 + 60
        piece.add("met1", columns[0] - MCON // 2 - 60, low, columns[-1] + MCON // 2 + 60, high)
        piece.terminals.append(Terminal(net, width // 2, high if side == "up" else low, side))
    return piece


def capacitor(device):
    """cap_mim_m3_1 with w along x and l along y, its top edge at y = 0; both plates leave
    downwards at the right-hand corner."""
    top_net, bottom_net = device.nets[:2]
    width, length = nm(device.size("w")), nm(device.size("l"))
    piece = Piece()
    piece.add("capm", 0, -length, width, 0)
    piece.add("met3", -MIM_PLATE, -length - MIM_PLATE, width + MIM_PLATE, MIM_PLATE)
    for x in centres(MIM_CUT_INSET, width - MIM_CUT_INSET, VIA3, MIM_CUT_PITCH):
        for y in centres(-length + MIM_CUT_INSET, -MIM_CUT_INSET, VIA3, MIM_CUT_PITCH):
            square(piece, "via3", x, y, VIA3)
    piece.add("met4", MIM_TOP_INSET, -length + MIM_TOP_INSET, width - MIM_TOP_INSET, -MIM_TOP_INSET)
    top_x = width - MIM_TOP_INSET - MIM_STRAP // 2
    piece.terminals.append(Terminal(top_net, top_x, -length + MIM_TOP_INSET, "down", "met4"))
    piece.terminals.append(Terminal(bottom_net, top_x - MIM_STRAP - MIM_STRAP_SPACE, -length - MIM_PLATE, "down", "met3"))
    # the plates' clearance to unrelated met3, kept as part of the piece
    piece.add("clear", 0, -length - MIM_CLEAR, width, 0)
    return piece


# floorplan

@dataclass
class Segment:
    piece: Piece
    kind: str
    shiftable: bool = False


def centred(lines):
    """True when every device of an array has its centroid at the array's centre."""
    sums = {}
    for row, line in enumerate(lines):
        for position, device in enumerate(line):
            x, y, count = sums.get(device, (0.0, 0.0, 0))
            sums[device] = (x + position - (len(line) - 1) / 2, y + row - (len(lines) - 1) / 2, count + 1)
    return all(abs(x / count) < 1e-9 and abs(y / count) < 1e-9 for x, y, count in sums.values())


def array_lines(order, width):
    """Split an array of ABCDDCBA blocks into rows of at most LONGEST_ROW with common centroids.

    Rows of whole blocks are all alike, so that two rows facing each other put the same net
    on each column; other splits are kept only if no such row count is near.
    """
    least = max(2, math.ceil(width / LONGEST_ROW))
    blocks = len(order) // 8
    for count in range(least, 2 * least + 1):
        if blocks % count == 0:
            return [order[:len(order) // count]] * count
    for count in range(least, len(order) + 1):
        if len(order) % count == 0:
            lines = [order[n * len(order) // count:(n + 1) * len(order) // count] for n in range(count)]
            if centred(lines):
                return lines
    raise SystemExit("thamax_core.py: no common-centroid split of the array")


def floorplan(devices):
    """The levels from top to bottom, each a list of segments side by side.

    Rows of an array face alternately up and down, ending with a row that faces down, so that
    neighbouring rows share one channel for their gates or for their drains. Mirror rows that
    are not alike all face up instead, because their drains could not be ordered in a shared
    channel; pair rows are shifted apart in x until they can.
    """
    a, b = "xa_", "xb_"

    def units(name, even=False):
        return mos_units(devices[name], even)

    def array(names, kind, rail, rail_metal):
        sets = [units(name, even=True) for name in names]
        if len({len(s) for s in sets}) != 1:
            raise SystemExit(f"thamax_core.py: {', '.join(names)} must split into equal numbers of units")
        order = [0, 1, 2, 3, 3, 2, 1, 0] * (len(sets[0]) // 2)
        width = mos_row([sets[index][0] for index in order], kind, rail).extent().width()
        lines = array_lines(order, width)
        rows = []
        for line in lines:
            drawn = [sets[index][0] for index in line]
            drawn = [dummy_of(drawn[0], rail)] + drawn + [dummy_of(drawn[-1], rail)]
            rows.append(mos_row(drawn, kind, rail, rail_metal, taps=("right",) if not rail_metal else ("left", "right"), foot_only=True))
        alike = all(line == lines[0] for line in lines)
        return rows, alike

    def place(pieces, gap=SEGMENT_GAP):
        x, placed = 0, []
        for piece in pieces:
            placed.append(piece.moved(x - piece.extent().left, 0))
            x = placed[-1].extent().right + gap
        return placed

    def facing(count, row, alike=True):
        return alike and (count - 1 - row) % 2 == 0

    levels = []

    # mirror rows, with the cascodes of both followers at the right-hand end of the last two,
    # and the hold switches beside the output cascodes, whose drains are on the same first nets
    mirror, alike = array([a + "xload_diode", a + "xload_out", b + "xload_diode", b + "xload_out"], "p", "vdd", True)
    cascodes = {len(mirror) - 2: [b + "xcasc_diode", a + "xcasc_diode"], len(mirror) - 1: [b + "xhold", b + "xcasc_out", a + "xcasc_out", a + "xhold"]}
    for number, row in enumerate(mirror):
        pieces = [row]
        if number in cascodes:
            pieces.append(mos_row([unit for name in cascodes[number] for unit in units(name)], "p", "vdd"))
        down = facing(len(mirror), number, alike)
        levels.append([Segment(piece.flipped() if down else piece, "p") for piece in place(pieces, GROUP_GAP)])

    # output devices beside the first pair row, clamps, tails, sink and zero resistors beside the last
    pair, alike = array([a + "xpair_in", a + "xpair_fb", b + "xpair_in", b + "xpair_fb"], "n", "vss", False)
    output = units(b + "xclamp_ref") + units(b + "xsense") + units(b + "xdrive") \
        + units(a + "xdrive") + units(a + "xsense") + units(a + "xclamp_ref")
    sink = units("xsink", even=True)
    clamps = {}
    for side in (a, b):
        clamps[side] = units(side + "xsense_diode") + units(side + "xclamp_diode") + units(side + "xsteer") + units(side + "xclamp")
    sinks = clamps[b][::-1] + units(b + "xtail") + sink + units(a + "xtail") + clamps[a]
    for number, row in enumerate(pair):
        down = facing(len(pair), number)
        first, last = number == 0, number == len(pair) - 1
        pieces = [row]
        if first:
            pieces.append(mos_row(output, "p", "vdd", foot_only=True))
        if last:
            pieces.append(mos_row(sinks, "n", "vss", taps=("left", "right")))
        pieces = place(pieces)
        segments = [Segment(piece.flipped() if down else piece, kind, shiftable=not first)
                    for piece, kind in zip(pieces, ["n"] + (["p"] if first else []) + (["n"] if last else []))]
        if first:
            # drains level with the pair row's, so they meet the channel below at once
            drive, pairs = segments[1].piece, segments[0].piece
            edge = pairs.extent().top - drive.extent().top if down else pairs.extent().bottom - drive.extent().bottom
            segments[1].piece = drive.moved(0, edge)
        if last:
            # The resistors stand with their first-stage heads towards the drains above.
            top = max(segment.piece.extent().top for segment in segments)
            x = segments[-1].piece.extent().right + GROUP_GAP
            for side in (b, a):
                zero = resistor(devices[side + "xzero"])
                segments.append(Segment(zero.moved(x, top - zero.extent().top), "r", shiftable=True))
                x = segments[-1].piece.extent().right + GROUP_GAP
        levels.append(segments)

    # compensation capacitors, terminals up, under the clamps and resistors at the right
    caps = place([capacitor(devices[b + "xcomp"]).flipped(), capacitor(devices[a + "xcomp"]).flipped()], MIM_SPACE)
    right = max(s.piece.extent().right for level in levels for s in level)
    levels.append([Segment(piece.moved(right - caps[-1].extent().right, 0), "c") for piece in caps])
    return levels


# routing

@dataclass
class Track:
    net: str
    channel: int
    low: int
    high: int
    level: int = 0
    y: int = 0


@dataclass
class Trunk:
    net: str
    x: int
    upper: Track
    lower: Track
    pin: bool = False


class Channel:
    """The band between two levels: tracks for the terminals that face it from above and below."""

    def __init__(self, index, above, below):
        self.index, self.above, self.below = index, above, below
        self.tracks, self.owner = [], {}
        for net in sorted({t.net for t in above + below}):
            xs = sorted(t.x for t in above + below if t.net == net)
            groups = [[xs[0]]]
            for x in xs[1:]:
                if x - groups[-1][-1] > CLUSTER_GAP:
                    groups.append([])
                groups[-1].append(x)
            for group in groups:
                self.tracks.append(Track(net, index, group[0], group[-1]))
        for t in above + below:
            self.owner[id(t)] = next(k for k in self.tracks if k.net == t.net and k.low <= t.x <= k.high)

    def order(self):
        """Edges (upper, lower): a strap from above and one from below at the same place need
        the upper one's track above the lower one's, or their met1 would touch."""
        edges = set()
        for upper in self.above:
            for lower in self.below:
                if upper.metal == lower.metal == "met1" and upper.net != lower.net and abs(upper.x - lower.x) < STRAP_SPACE:
                    edges.add((id(self.owner[id(upper)]), id(self.owner[id(lower)])))
        return edges

    def levels(self):
        """Give every track a level (0 nearest the level above), packing tracks that do not overlap.
        Returns False if the straps cannot be ordered."""
        edges = self.order()
        before = {id(k): set() for k in self.tracks}
        for upper, lower in edges:
            before[lower].add(upper)
        upper_nets = {t.net for t in self.above}
        lower_nets = {t.net for t in self.below}
        rank = {id(k): ((k.net not in upper_nets) - (k.net not in lower_nets), k.low - k.high, k.net) for k in self.tracks}
        done, used = {}, []
        while len(done) < len(self.tracks):
            ready = [k for k in self.tracks if id(k) not in done and before[id(k)] <= set(done)]
            if not ready:
                return False
            track = min(ready, key=lambda k: rank[id(k)])
            level = max([done[other] + 1 for other in before[id(track)]], default=0)
            while any(other.level == level and other.low - TRACK_END - TRACK_SPACE < track.high + TRACK_END
                      and track.low - TRACK_END - TRACK_SPACE < other.high + TRACK_END for other in used):
                level += 1
            track.level = done[id(track)] = level
            used.append(track)
        return True

    def height(self):
        if not self.tracks:
            return ROW_GAP
        return 2 * CHANNEL_MARGIN + TRACK + max(k.level for k in self.tracks) * TRACK_PITCH


def spanning(tracks, depth):
    """Pairs of a net's tracks to join by trunks: a minimum spanning tree in which a micron of
    met2 costs three of met3, because a track runs beside its neighbours."""
    def cost(one, two):
        gap = max(0, one.low - two.high, two.low - one.high)
        return abs(depth[one.channel] - depth[two.channel]) + 3 * gap

    edges = sorted((cost(one, two), n, m) for n, one in enumerate(tracks) for m, two in enumerate(tracks) if n < m)
    group = list(range(len(tracks)))

    def root(n):
        while group[n] != n:
            n = group[n]
        return n

    chosen = []
    for _, n, m in edges:
        if root(n) != root(m):
            group[root(n)] = root(m)
            chosen.append((tracks[n], tracks[m]))
    return chosen


class Router:
    def __init__(self, ports, left, right):
        self.ports, self.left, self.right = ports, left, right
        self.trunks, self.blocked = [], []

    def free(self, x, first, last):
        if x < self.left + TRUNK or x > self.right - TRUNK:
            return False
        for trunk in self.trunks:
            if abs(trunk.x - x) < TRUNK_PITCH and not (trunk.lower.channel < first or trunk.upper.channel > last):
                return False
        return not any(low - TRUNK // 2 - 300 < x < high + TRUNK // 2 + 300 and channel <= last
                       for channel, low, high in self.blocked)

    def place(self, net, upper, lower, pin=False):
        """A trunk between two tracks, as near the middle of their common span as is free."""
        low, high = max(upper.low, lower.low), min(upper.high, lower.high)
        if low > high:
            low, high = high, low
        middle = snap((low + high) / 2)
        reach = (self.right - self.left) // TRUNK_STEP
        places = [middle + step * TRUNK_STEP for step in range(-reach, reach + 1)]
        for x in sorted(places, key=lambda x: (max(0, low - x, x - high), abs(x - middle))):
            if self.free(x, upper.channel, lower.channel):
                for track in (upper, lower):
                    track.low, track.high = min(track.low, x), max(track.high, x)
                self.trunks.append(Trunk(net, x, upper, lower, pin))
                return
        raise SystemExit(f"thamax_core.py: no room for a trunk of {net}")

    def connect(self, tracks, depth):
        by_net = {}
        for track in tracks:
            by_net.setdefault(track.net, []).append(track)
        # inner nets first, so that their trunks get the places nearest their tracks
        for net in sorted(by_net, key=lambda n: (n in self.ports, n)):
            pairs = spanning(by_net[net], depth)
            for upper, lower in pairs:
                if upper.channel > lower.channel or (upper.channel == lower.channel and upper.level > lower.level):
                    upper, lower = lower, upper
                self.place(net, upper, lower)
            if net in self.ports:
                if pairs:
                    next(t for t in self.trunks if t.net == net).pin = True
                else:
                    self.place(net, by_net[net][0], by_net[net][0], pin=True)


def strap(piece, t, y, via=True):
    """From a terminal to its track at y, with the via onto the track."""
    sign = 1 if y > t.y else -1
    if t.metal == "met1":
        piece.add("met1", t.x - STRAP // 2, t.y, t.x + STRAP // 2, y + sign * (VIA // 2 + 85))
        if via:
            square(piece, "via", t.x, y, VIA)
    elif t.metal == "met3":
        piece.add("met3", t.x - MIM_STRAP // 2, t.y, t.x + MIM_STRAP // 2, y + sign * (VIA2 // 2 + 100))
        square(piece, "via2", t.x, y, VIA2)
    else:
        # The top plate comes out on met4 and drops through a met3 pad onto its track.
        piece.add("met4", t.x - MIM_STRAP // 2, t.y, t.x + MIM_STRAP // 2, y - sign * 250)
        piece.add("met3", t.x - MIM_STRAP // 2, y - sign * 750, t.x + MIM_STRAP // 2, y + sign * 250)
        square(piece, "via3", t.x, y - sign * 450, VIA3)
        square(piece, "via2", t.x, y, VIA2)


def resolve(levels):
    """Shift the movable segments of each level until the straps of every channel can be ordered."""
    for number in range(1, len(levels)):
        above = [t for s in levels[number - 1] for t in s.piece.terminals if t.side == "down"]
        for step in range(2 * SHIFTS + 1):
            shift = (step + 1) // 2 * SHIFT_STEP * (1 if step % 2 else -1)
            moved = [Segment(s.piece.moved(shift, 0), s.kind, s.shiftable) if s.shiftable else s for s in levels[number]]
            below = [t for s in moved for t in s.piece.terminals if t.side == "up"]
            if Channel(number, above, below).levels():
                levels[number] = moved
                break
        else:
            raise SystemExit(f"thamax_core.py: the straps between levels {number - 1} and {number} cannot be ordered")


def build():
    ports, devices = flatten(read_schematic(SCHEMATIC))
    levels = floorplan(devices)
    resolve(levels)

    # channels, then trunks at estimated depths, then the tracks' levels with the trunks' spans
    channels = []
    for number in range(len(levels) + 1):
        above = [t for s in levels[number - 1] for t in s.piece.terminals if t.side == "down"] if number else []
        below = [t for s in levels[number] for t in s.piece.terminals if t.side == "up"] if number < len(levels) else []
        channels.append(Channel(number, above, below))
    depth, y = [], 0
    for number, channel in enumerate(channels):
        channel.levels()
        depth.append(y + channel.height() // 2)
        y += channel.height()
        if number < len(levels):
            y += max(s.piece.extent().height() for s in levels[number])
    left = min(s.piece.extent().left for level in levels for s in level)
    right = max(s.piece.extent().right for level in levels for s in level)
    router = Router(ports, left, right)
    for channel in channels:
        for t in channel.above + channel.below:
            if t.metal != "met1":
                router.blocked.append((channel.index, t.x - MIM_STRAP // 2, t.x + MIM_STRAP // 2))
    router.connect([k for channel in channels for k in channel.tracks], depth)
    for channel in channels:
        channel.levels()

    # stack levels and channels from the top down
    placed, y, lift = Piece(), 0, []
    wells = db.Region()
    for number, channel in enumerate(channels):
        for track in channel.tracks:
            track.y = y - CHANNEL_MARGIN - TRACK // 2 - track.level * TRACK_PITCH
        y -= channel.height()
        if number == len(levels):
            break
        level = levels[number]
        top = max(s.piece.extent().top for s in level)
        lift.append(y - top)
        for segment in level:
            segment.piece = segment.piece.moved(0, y - top)
            placed.shapes += [(layer, box) for layer, box in segment.piece.shapes if layer != "clear"]
            if segment.kind == "p":
                wells.insert(segment.piece.extent("diff", "tap").enlarged(NWELL_MARGIN, NWELL_MARGIN))
        y = min(s.piece.extent().bottom for s in level)
    wells = wells.merged().sized(NWELL_SPACE // 2).sized(-(NWELL_SPACE // 2))
    placed.shapes += [("nwell", polygon) for polygon in wells.each()]

    # tracks, straps, trunks, pins and labels
    labels = []
    for channel in channels:
        for track in channel.tracks:
            placed.add("met2", track.low - TRACK_END, track.y - TRACK // 2, track.high + TRACK_END, track.y + TRACK // 2)
        for t in channel.above:
            strap(placed, Terminal(t.net, t.x, t.y + lift[channel.index - 1], t.side, t.metal), channel.owner[id(t)].y)
        for t in channel.below:
            y = channel.owner[id(t)].y
            # A strap of the same net from above lands close by: bridge the two and keep one via.
            near = [u.x for u in channel.above if u.net == t.net and u.metal == t.metal == "met1" and 0 < abs(u.x - t.x) < STRAP_SPACE]
            for x in near:
                placed.add("met1", min(x, t.x) - STRAP // 2, y - VIA // 2 - 85, max(x, t.x) + STRAP // 2, y + VIA // 2 + 85)
            strap(placed, Terminal(t.net, t.x, t.y + lift[channel.index], t.side, t.metal), y, via=not near)
    for trunk in router.trunks:
        top = trunk.upper.y + 300 + (PIN if trunk.pin else 0)
        top = max(trunk.upper.y, trunk.lower.y) + 300 + (PIN if trunk.pin else 0)
        placed.add("met3", trunk.x - TRUNK // 2, min(trunk.upper.y, trunk.lower.y) - 300, trunk.x + TRUNK // 2, top)
        for track in {id(trunk.upper): trunk.upper, id(trunk.lower): trunk.lower}.values():
            square(placed, "via2", trunk.x, track.y, VIA2)
        if trunk.pin:
            labels.append((trunk.net, trunk.x, top - PIN // 2, True))
    named = {trunk.net for trunk in router.trunks if trunk.pin}
    for channel in channels:
        for track in channel.tracks:
            if track.net not in named and track.net not in ports:
                labels.append((track.net, snap((track.low + track.high) / 2), track.y, False))
                named.add(track.net)
    return placed, labels


def write(placed, labels, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    origin = placed.extent()
    for layer, shape in placed.shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape.moved(-origin.left, -origin.bottom))
    for net, x, y, port in labels:
        x, y = x - origin.left, y - origin.bottom
        if port:
            pin = layout.layer(*LAYERS["met3_pin"])
            cell.shapes(pin).insert(db.Box(x - TRUNK // 2, y - PIN // 2, x + TRUNK // 2, y + PIN // 2))
            cell.shapes(pin).insert(db.Text(net, db.Trans(x, y)))
        else:
            cell.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.Text(net, db.Trans(x, y)))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    size = cell.bbox()
    return size.width() / 1000, size.height() / 1000


def main():
    placed, labels = build()
    width, height = write(placed, labels, TARGET)
    print(f"wrote {TARGET.relative_to(ROOT)}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
