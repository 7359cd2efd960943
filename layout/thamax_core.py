#!/usr/bin/env python3
"""Layout of thamax_core in klayout.db, drawn from the sizes in spice/thamax_core.sp."""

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
    "met3_pin": (70, 16), "met3_label": (70, 5),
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
VIA = 150
VIA2 = 200
VIA3 = 200
DIFF_SPACE = 270
TAP_WIDTH = LICON + 2 * DIFF_ENCLOSE
TAP_GAP = 400
STRIP = 410
IMPLANT = 125
NWELL_MARGIN = 1000
TRACK = 300
TRACK_PITCH = 500
CHANNEL_MARGIN = 550
ROW_GAP = 600
TRUNK = 400
TRUNK_PITCH = 700
SPINE_GAP = 2500
GROUP_GAP = 1200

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
                box += shape
        return box

    def moved(self, dx, dy):
        other = Piece()
        other.shapes = [(layer, box.moved(dx, dy)) for layer, box in self.shapes]
        other.terminals = [Terminal(t.net, t.x + dx, t.y + dy, t.side, t.metal) for t in self.terminals]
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


def contact_column(piece, x, bottom, top, net, enclose=DIFF_ENCLOSE):
    """licons, li, mcons and met1 over a diffusion column, with a terminal at its foot."""
    licons = centres(bottom + enclose, top - enclose, LICON, LICON_PITCH)
    for y in licons:
        square(piece, "licon", x, y, LICON)
    li_bottom, li_top = licons[0] - LICON // 2 - 80, licons[-1] + LICON // 2 + 80
    piece.add("li", x - LICON // 2, li_bottom, x + LICON // 2, li_top)
    mcons = centres(li_bottom, min(li_top, top - 100), MCON, MCON_PITCH)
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
    units of each device.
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


def draw_island(piece, units, x):
    """One diffusion with its gates, contacts and heads from x; returns its right edge and heads."""
    width, heads, left = units[0].width, [], x
    contact_column(piece, x + DIFF_ENCLOSE + LICON // 2, -width, 0, units[0].columns[0])
    x += END
    for n, unit in enumerate(units):
        first = x
        for finger in range(unit.fingers):
            piece.add("poly", x, -width - POLY_ENDCAP, x + unit.length, HEAD_POLY[0])
            x += unit.length
            if finger + 1 < unit.fingers:
                contact_column(piece, x + GAP // 2, -width, 0, unit.columns[finger + 1])
                x += GAP
        heads.append((snap((first + x) / 2), max(x - first, HEAD_MIN), unit.gate))
        if n + 1 < len(units):
            gap = max(GAP, POLY_SPACE + unit.overhang() + units[n + 1].overhang())
            gap += gap % 10
            contact_column(piece, x + gap // 2, -width, 0, unit.columns[-1])
            x += gap
    contact_column(piece, x + LICON_GATE + LICON // 2, -width, 0, units[-1].columns[-1])
    x += END
    piece.add("diff", left, -width, x, 0)
    return x, heads


def draw_head(piece, centre, span, gate):
    piece.add("poly", centre - span // 2, HEAD_POLY[0], centre + span // 2, HEAD_POLY[1])
    middle = (HEAD_CUT[0] + HEAD_CUT[1]) // 2
    square(piece, "licon", centre, middle, LICON)
    piece.add("li", centre - LICON // 2, HEAD_LI[0], centre + LICON // 2, HEAD_LI[1])
    square(piece, "mcon", centre, middle, MCON)
    piece.add("met1", centre - STRAP // 2, HEAD_METAL, centre + STRAP // 2, middle + MCON // 2 + 60)
    piece.terminals.append(Terminal(gate, centre, middle + MCON // 2 + 60, "up"))


def draw_tap(piece, x, bottom, kind, rail):
    piece.add("tap", x, bottom, x + TAP_WIDTH, 0)
    implant = "psdm" if kind == "n" else "nsdm"
    piece.add(implant, x - IMPLANT, bottom - IMPLANT, x + TAP_WIDTH + IMPLANT, IMPLANT)
    contact_column(piece, x + TAP_WIDTH // 2, bottom, 0, rail, enclose=TAP_ENCLOSE)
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


def mos_row(units, kind, rail, groups=()):
    """A row of MOS units with its top at y = 0, a tap at each end, and then any extra groups."""
    piece = Piece()
    height = max(unit.width for unit in units)
    foot = -height - TAP_GAP - STRIP
    x = draw_tap(piece, 0, foot, kind, rail) + TAP_GAP
    start, heads = x, []
    for island in islands_of(units):
        x, more = draw_island(piece, island, x)
        heads += more
        x += DIFF_SPACE
    end = x - DIFF_SPACE
    for centre, span, gate in heads:
        draw_head(piece, centre, span, gate)
    piece.add("npc", min(c - s // 2 for c, s, _ in heads) - 100, HEAD_NPC[0], max(c + s // 2 for c, s, _ in heads) + 100, HEAD_NPC[1])
    implant = "nsdm" if kind == "n" else "psdm"
    piece.add(implant, start - IMPLANT, -height - IMPLANT, end + IMPLANT, IMPLANT)
    x = draw_tap(piece, end + TAP_GAP, foot, kind, rail)
    draw_strip(piece, 0, x, foot + STRIP, kind)
    for group in groups:
        x += GROUP_GAP
        piece.merge(group.moved(x - group.extent().left, 0))
        x = piece.extent().right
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
    """cap_mim_m3_1 with w along x and l along y, its top edge at y = 0; both plates reach down."""
    top_net, bottom_net = device.nets[:2]
    width, length = nm(device.size("w")), nm(device.size("l"))
    piece = Piece()
    piece.add("capm", 0, -length, width, 0)
    piece.add("met3", -MIM_PLATE, -length - MIM_PLATE, width + MIM_PLATE, MIM_PLATE)
    for x in centres(MIM_CUT_INSET, width - MIM_CUT_INSET, VIA3, MIM_CUT_PITCH):
        for y in centres(-length + MIM_CUT_INSET, -MIM_CUT_INSET, VIA3, MIM_CUT_PITCH):
            square(piece, "via3", x, y, VIA3)
    piece.add("met4", MIM_TOP_INSET, -length + MIM_TOP_INSET, width - MIM_TOP_INSET, -MIM_TOP_INSET)
    piece.terminals.append(Terminal(top_net, MIM_TOP_INSET + MIM_STRAP // 2, -length + MIM_TOP_INSET, "down", "met4"))
    piece.terminals.append(Terminal(bottom_net, width - MIM_STRAP, -length - MIM_PLATE, "down", "met3"))
    # the plates' clearance to unrelated met3 below, kept as part of the row
    piece.add("clear", 0, -length - MIM_CLEAR, width, 0)
    return piece


def side_by_side(pieces, gap):
    row, x = Piece(), 0
    for piece in pieces:
        row.merge(piece.moved(x - piece.extent().left, 0))
        x = row.extent().right + gap
    return row


# routing

class Router:
    def __init__(self):
        self.piece = Piece()
        self.tracks = {}

    def channel(self, terminals, y_edge, side):
        """Tracks for terminals that leave a row edge at y_edge; returns the far edge of the channel."""
        nets = sorted({t.net for t in terminals})
        sign = 1 if side == "up" else -1
        ys = {net: y_edge + sign * (CHANNEL_MARGIN + TRACK // 2 + n * TRACK_PITCH) for n, net in enumerate(nets)}
        for net in nets:
            xs = [t.x for t in terminals if t.net == net]
            self.tracks.setdefault(net, []).append([ys[net], min(xs), max(xs)])
        for t in terminals:
            self.strap(t, ys[t.net], sign)
        return y_edge + sign * (CHANNEL_MARGIN + len(nets) * TRACK_PITCH)

    def strap(self, t, y, sign):
        add = self.piece.add
        if t.metal == "met1":
            add("met1", t.x - STRAP // 2, t.y, t.x + STRAP // 2, y + sign * (VIA // 2 + 85))
            square(self.piece, "via", t.x, y, VIA)
        elif t.metal == "met3":
            add("met3", t.x - MIM_STRAP // 2, t.y, t.x + MIM_STRAP // 2, y + sign * (VIA2 // 2 + 100))
            square(self.piece, "via2", t.x, y, VIA2)
        else:
            # The top plate comes down on met4 and drops through a met3 pad onto its track.
            add("met4", t.x - MIM_STRAP // 2, t.y, t.x + MIM_STRAP // 2, y - sign * 250)
            add("met3", t.x - MIM_STRAP // 2, y - sign * 750, t.x + MIM_STRAP // 2, y + sign * 250)
            square(self.piece, "via3", t.x, y - sign * 450, VIA3)
            square(self.piece, "via2", t.x, y, VIA2)

    def finish(self, ports):
        """Trunks at the left for ports and for nets on more than one channel; returns the labels."""
        trunked = list(ports) + sorted(net for net in self.tracks if net not in ports and len(self.tracks[net]) > 1)
        left = -SPINE_GAP - len(trunked) * TRUNK_PITCH
        x_of = {net: left + TRUNK // 2 + n * TRUNK_PITCH for n, net in enumerate(trunked)}
        for net, tracks in self.tracks.items():
            for y, low, high in tracks:
                if net in x_of:
                    low = x_of[net]
                    square(self.piece, "via2", low, y, VIA2)
                self.piece.add("met2", low - 250, y - TRACK // 2, high + 250, y + TRACK // 2)
        labels = []
        for net, x in x_of.items():
            ys = [y for y, _, _ in self.tracks.get(net, [])]
            if not ys:
                raise SystemExit(f"thamax_core.py: the port {net} reaches no device")
            top = max(ys) + 600
            self.piece.add("met3", x - TRUNK // 2, min(ys) - 300, x + TRUNK // 2, top)
            labels.append((net, x, top - 300, net in ports))
        return labels


# floorplan

def rows_of(devices):
    """The rows from top to bottom, as (kind, piece)."""
    def units(name, even=False):
        return mos_units(devices[name], even)

    def array(names, rail, count):
        """count common-centroid rows of four devices, with a dummy at each end of each row."""
        sets = [units(name, even=True) for name in names]
        if len({len(s) for s in sets}) != 1:
            raise SystemExit(f"thamax_core.py: {', '.join(names)} must split into equal numbers of units")
        order = (list(range(4)) + list(range(4))[::-1]) * (len(sets[0]) // 2)
        # A second row is the first turned through 180 degrees.
        lines = [order] if count == 1 else [order[:len(order) // 2], order[:len(order) // 2][::-1]]
        drawn = [[sets[index][0] for index in line] for line in lines]
        return [[dummy_of(line[0], rail)] + line + [dummy_of(line[-1], rail)] for line in drawn]

    a, b = "xa_", "xb_"
    rows = [("mim", side_by_side([capacitor(devices[a + "xcomp"]), capacitor(devices[b + "xcomp"])], MIM_SPACE))]
    for line in array([a + "xload_diode", a + "xload_out", b + "xload_diode", b + "xload_out"], "vdd", 1):
        rows.append(("p", mos_row(line, "p", "vdd")))
    drive = units(a + "xsense") + units(a + "xdrive") + units(b + "xdrive") + units(b + "xsense")
    rows.append(("p", mos_row(drive, "p", "vdd")))
    cascodes = units(a + "xcasc_diode") + units(a + "xcasc_out") + units(a + "xclamp_ref") \
        + units(b + "xclamp_ref") + units(b + "xcasc_out") + units(b + "xcasc_diode")
    rows.append(("p", mos_row(cascodes, "p", "vdd")))
    for line in array([a + "xpair_in", a + "xpair_fb", b + "xpair_in", b + "xpair_fb"], "vss", 2):
        rows.append(("n", mos_row(line, "n", "vss")))
    clamps = []
    for side in (a, b):
        clamps += units(side + "xsense_diode") + units(side + "xclamp_diode") + units(side + "xsteer") + units(side + "xclamp")
    sinks = units(a + "xtail") + units("xsink") + units(b + "xtail")
    resistors = side_by_side([resistor(devices[a + "xzero"]), resistor(devices[b + "xzero"])], GROUP_GAP)
    rows.append(("n", mos_row(sinks + clamps, "n", "vss", [resistors])))
    return rows


def build():
    ports, devices = flatten(read_schematic(SCHEMATIC))
    router, placed, well, y = Router(), Piece(), db.Box(), 0
    for kind, row in rows_of(devices):
        up = [t for t in row.terminals if t.side == "up"]
        channel = CHANNEL_MARGIN + len({t.net for t in up}) * TRACK_PITCH if up else 0
        row = row.moved(0, y - channel - row.extent().top)
        if up:
            router.channel([t for t in row.terminals if t.side == "up"], row.extent().top, "up")
        y = router.channel([t for t in row.terminals if t.side == "down"], row.extent().bottom, "down") - ROW_GAP
        placed.shapes += [(layer, box) for layer, box in row.shapes if layer != "clear"]
        if kind == "p":
            well += row.extent("diff", "tap")
    placed.shapes.append(("nwell", well.enlarged(NWELL_MARGIN, NWELL_MARGIN)))
    labels = router.finish(ports)
    placed.merge(router.piece)
    return placed, labels


def write(placed, labels, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    origin = placed.extent()
    for layer, box in placed.shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box.moved(-origin.left, -origin.bottom))
    for net, x, y, port in labels:
        x, y = x - origin.left, y - origin.bottom
        if port:
            pin = layout.layer(*LAYERS["met3_pin"])
            cell.shapes(pin).insert(db.Box(x - TRUNK // 2, y - 300, x + TRUNK // 2, y + 300))
            cell.shapes(pin).insert(db.Text(net, db.Trans(x, y)))
        else:
            cell.shapes(layout.layer(*LAYERS["met3_label"])).insert(db.Text(net, db.Trans(x, y)))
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
