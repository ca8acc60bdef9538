"""Drawing helpers for SKY130 analog cells: layers, MOSFETs, taps, MIM capacitors, vias and labels."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# diffusion beyond the gate on each side; the schematics' ad = 0.29 * w assumes it
CONTACTED = 0.29
CUT = 0.17
ENDCAP = 0.13
IMPLANT = 0.125
# gate contact above the diffusion edge, far enough that its li clears the source and drain li
HEAD = 0.28

# metal stack: (cut, cut size, cut spacing, lower enclosure, lower end enclosure, upper enclosure, upper end enclosure)
STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.0, 0.03, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.04, 0.085, 0.065, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.06, 0.09, 0.065, 0.065),
}
# smallest areas, which a via's landing pads alone would miss
AREA = {"met3": 0.245, "met4": 0.245}
WIDTH = {"li": 0.17, "met1": 0.2, "met2": 0.2, "met3": 0.3, "met4": 0.4}


def snap(value):
    return round(value / 0.005) * 0.005


class Cell:
    """A klayout cell drawn in um, on the 5 nm grid."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def index(self, layer):
        return self.layout.layer(*LAYERS.get(layer, layer) if isinstance(layer, str) else layer)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def wire(self, layer, points, width=None):
        """A Manhattan path of rectangles with square ends."""
        half = (width or WIDTH[layer]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, layer, text, x, y):
        """A port label on metal, as text and as pin."""
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.box(PIN[layer], x - 0.07, y - 0.07, x + 0.07, y + 0.07)

    def cuts(self, cut, size, space, x1, y1, x2, y2, margin_x, margin_y):
        """An array of square cuts inside a box, centred."""
        columns = max(1, int((x2 - x1 - 2 * margin_x + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin_y + space) // (size + space)))
        left = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return left, bottom, left + columns * size + (columns - 1) * space, bottom + rows * size + (rows - 1) * space

    def via(self, x, y, bottom, top, vertical=True, alone=True):
        """A single-cut via stack centred on (x, y) from layer bottom up to layer top.
        vertical puts the larger end enclosures above and below the cut. Pads between
        the ends are grown to their layer's smallest area, and so are the end pads
        unless a wire meets them (alone false)."""
        for lower in STACK[STACK.index(bottom):STACK.index(top)]:
            upper = STACK[STACK.index(lower) + 1]
            cut, size, _, side, end, up_side, up_end = CUTS[lower]
            half = size / 2
            self.box(cut, x - half, y - half, x + half, y + half)
            for layer, a, b in ((lower, side, end), (upper, up_side, up_end)):
                ex, ey = (a, b) if vertical else (b, a)
                ex = max(ex, (WIDTH[layer] - size) / 2)
                ey = max(ey, (WIDTH[layer] - size) / 2)
                if layer in AREA and (alone or layer not in (bottom, top)):
                    grow = max(0, ((AREA[layer] + (ex - ey) ** 2 / 4) ** 0.5 - (size + ex + ey) / 2) / 2)
                    ex, ey = ex + grow, ey + grow
                self.box(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)

    def vias(self, x1, y1, x2, y2, bottom, top):
        """Cut arrays filling a box on every level from bottom to top, with the box drawn on each metal."""
        for lower in STACK[STACK.index(bottom):STACK.index(top)]:
            upper = STACK[STACK.index(lower) + 1]
            cut, size, space, side, end, up_side, up_end = CUTS[lower]
            margin = max(end, up_end)
            self.cuts(cut, size, space, x1, y1, x2, y2, margin, margin)
            self.box(lower, x1, y1, x2, y2)
            self.box(upper, x1, y1, x2, y2)


class Mos:
    """Terminals of a drawn MOSFET: each diffusion strip's met1 box, each gate's met1 pad."""

    def __init__(self, strips, gates, box):
        self.strips = strips
        self.gates = gates
        self.box = box

    def strip_x(self, index):
        return self.strips[index].center().x

    def gate_x(self, index):
        return self.gates[index].center().x


def mos(cell, kind, x, y, w, l, fingers=1, lvt=False, head="top", bar=False):
    """An nfet ('n') or pfet ('p') with its diffusion's lower left corner at (x, y), vertical poly
    fingers and a contacted strip of diffusion between and beside them. Gates are contacted at
    head ('top' or 'bottom'), each on its own pad, or with bar all joined by one poly bar.
    A pfet needs an nwell drawn around it by the caller."""
    length = fingers * l + (fingers + 1) * CONTACTED
    top = y + w
    cell.box("diff", x, y, x + length, top)
    cell.box("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + length + IMPLANT, top + IMPLANT)

    # source and drain strips
    strips = []
    rows = max(1, int((w - 0.12 + 0.17) // 0.34))
    span = rows * CUT + (rows - 1) * 0.17
    bottom = y + (w - span) / 2
    for index in range(fingers + 1):
        left = x + index * (l + CONTACTED) + (CONTACTED - CUT) / 2
        for row in range(rows):
            cell.box("licon", left, bottom + row * 0.34, left + CUT, bottom + row * 0.34 + CUT)
        cell.box("li", left, bottom - 0.08, left + CUT, bottom + span + 0.08)
        _, low, _, high = cell.cuts("mcon", CUT, 0.19, left, bottom - 0.08, left + CUT, bottom + span + 0.08, 0, 0)
        strips.append(cell.box("met1", left - 0.03, min(low - 0.06, y), left + CUT + 0.03, max(high + 0.06, top)))

    # gates
    gates = []
    sign = 1 if head == "top" else -1
    edge = top if head == "top" else y
    far = y - ENDCAP if head == "top" else top + ENDCAP
    licon_near = edge + sign * HEAD
    licon_far = licon_near + sign * CUT
    centres = [x + CONTACTED + index * (l + CONTACTED) + l / 2 for index in range(fingers)]
    for centre in centres:
        cell.box("poly", centre - l / 2, far, centre + l / 2, licon_far + sign * 0.08)
    if bar:
        cell.box("poly", centres[0] - l / 2, licon_near - sign * 0.08, centres[-1] + l / 2, licon_far + sign * 0.08)
    for centre in centres:
        half = max(l, CUT + 0.1) / 2
        cell.box("poly", centre - half, licon_near - sign * 0.08, centre + half, licon_far + sign * 0.08)
        cell.box("licon", centre - CUT / 2, licon_near, centre + CUT / 2, licon_far)
        cell.box("li", centre - CUT / 2, licon_near - sign * 0.08, centre + CUT / 2, licon_far + sign * 0.08)
        cell.box("mcon", centre - CUT / 2, licon_near, centre + CUT / 2, licon_far)
        gates.append(cell.box("met1", centre - CUT / 2 - 0.03, licon_near - sign * 0.06, centre + CUT / 2 + 0.03, licon_far + sign * 0.14))
    if bar and fingers > 1:
        cell.box("li", centres[0] - CUT / 2, licon_near, centres[-1] + CUT / 2, licon_far)
    cell.box("npc", centres[0] - max(l, CUT) / 2 - 0.1, licon_near - sign * 0.1, centres[-1] + max(l, CUT) / 2 + 0.1, licon_far + sign * 0.1)

    if lvt:
        cell.box("lvtn", x - 0.18, y - 0.18, x + length + 0.18, top + 0.18)
    outline = db.DBox(x, min(far, licon_far + sign * 0.1), x + length, max(far, licon_far + sign * 0.1))
    return Mos(strips, gates, outline)


def tap(cell, kind, x1, y1, x2, y2):
    """A substrate ('p') or nwell ('n') tap strip contacted to met1 along its length."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.box("tap", x1, y1, x2, y2)
    cell.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    horizontal = x2 - x1 > y2 - y1
    margin = (0.12, 0.06) if horizontal else (0.06, 0.12)
    cell.cuts("licon", CUT, CUT, x1, y1, x2, y2, *margin)
    cell.box("li", x1, y1, x2, y2)
    cell.cuts("mcon", CUT, 0.19, x1, y1, x2, y2, *margin)
    return cell.box("met1", x1, y1, x2, y2)


def mim(cell, x, y, w, l, plate=0.5):
    """A cap_mim_m3_1 with its top plate's lower left corner at (x, y): met3 bottom plate around it,
    a via3 array onto a met4 top plate. Returns the met3 and met4 boxes."""
    bottom = cell.box("met3", x - plate, y - plate, x + w + plate, y + l + plate)
    cell.box("capm", x, y, x + w, y + l)
    cell.cuts("via3", 0.2, 0.2, x, y, x + w, y + l, 0.3, 0.3)
    top = cell.box("met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    return bottom, top
