"""Drawing primitives on the kit's layers: boxes, contact arrays, vias and MOS channels.

A Canvas holds one top cell and draws rectangles in um, snapped to the kit's grid. The
primitives place their cuts and landings by the kit's RULES, so the cells only decide
where each device, rail and pin goes.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        """The image across x = 0."""
        return Rect(-self.x1, self.y0, -self.x0, self.y1)


class Canvas:
    def __init__(self, kit, name):
        self.kit = kit
        self.rules = kit.RULES
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def snap(self, value):
        return round(round(value / self.kit.GRID) * self.kit.GRID, 6)

    def snap_up(self, value):
        return round(math.ceil(value / self.kit.GRID - 1e-6) * self.kit.GRID, 6)

    def rect(self, x0, y0, x1, y1):
        return Rect(*(self.snap(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def square(self, x, y, size):
        """A square cut of the given size centred on (x, y)."""
        x0, y0 = self.snap(x - size / 2), self.snap(y - size / 2)
        return Rect(x0, y0, self.snap(x0 + size), self.snap(y0 + size))

    def _nm(self, value):
        return int(round(self.snap(value) * 1000))

    def draw(self, layer, rect):
        index = self.layout.layer(*self.kit.LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(*(self._nm(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1))))
        return rect

    def pair(self, layer, rect):
        """Draw a rectangle and its mirror image across x = 0."""
        self.draw(layer, rect)
        self.draw(layer, rect.mirrored())
        return rect

    def label(self, metal, text, x, y):
        index = self.layout.layer(*self.kit.LAYERS[f"{metal}.label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(self._nm(x), self._nm(y))))

    def shift(self, dx, dy=0.0):
        self.cell.transform(db.Trans(self._nm(dx), self._nm(dy)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def cut_origins(canvas, low, high, size, space, margin):
    """Lower edges of as many cuts as fit between low and high, centred, margin clear of either end."""
    room = high - low - 2 * margin
    count = int(math.floor((room + space) / (size + space) + 1e-6))
    if count < 1:
        raise ValueError(f"layout: no room for a {size} um cut in {high - low:.3f} um")
    first = canvas.snap(low + (high - low - count * size - (count - 1) * space) / 2)
    return [canvas.snap(first + index * (size + space)) for index in range(count)]


def cuts(canvas, layer, area, size, space, margin_x, margin_y):
    """An array of square cuts inside area."""
    drawn = []
    for y in cut_origins(canvas, area.y0, area.y1, size, space, margin_y):
        for x in cut_origins(canvas, area.x0, area.x1, size, space, margin_x):
            drawn.append(canvas.draw(layer, Rect(x, y, canvas.snap(x + size), canvas.snap(y + size))))
    return drawn


def li_cover(canvas, contacts, axis):
    """li over a row or column of licons along axis, reaching li.5 beyond the end cuts and at least li.6 in area."""
    rule = canvas.rules
    box = Rect(min(c.x0 for c in contacts), min(c.y0 for c in contacts), max(c.x1 for c in contacts), max(c.y1 for c in contacts))
    length, thick = (box.width, box.height) if axis == "x" else (box.height, box.width)
    reach = max(rule["li.5"], canvas.snap_up((rule["li.6"] * 1.2 / thick - length) / 2))
    cover = box.grown(reach, 0) if axis == "x" else box.grown(0, reach)
    return canvas.draw("li", canvas.rect(cover.x0, cover.y0, cover.x1, cover.y1))


def mcons_on(canvas, li):
    """mcons along a strip of li, inside it."""
    rule = canvas.rules
    if li.width >= li.height:
        return cuts(canvas, "mcon", li, rule["ct.1"], rule["ct.2"], 0, (li.height - rule["ct.1"]) / 2)
    return cuts(canvas, "mcon", li, rule["ct.1"], rule["ct.2"], (li.width - rule["ct.1"]) / 2, 0)


def mcon_landing(canvas, mcon, long_axis="y"):
    """The smallest met1 around one mcon: m1.4 on two sides and m1.5 on the other two."""
    rule = canvas.rules
    dx, dy = (rule["m1.4"], rule["m1.5"]) if long_axis == "y" else (rule["m1.5"], rule["m1.4"])
    return canvas.draw("met1", mcon.grown(dx, dy))


def via(canvas, x, y, long_axis="x", landings=("met1", "met2")):
    """A via centred on (x, y) with its met1 and met2 landings, longer along long_axis."""
    rule = canvas.rules
    cut = canvas.draw("via", canvas.square(x, y, rule["via.1a"]))
    for metal in landings:
        near, far = (rule["via.4a"], rule["via.5a"]) if metal == "met1" else (rule["m2.4"], rule["m2.5"])
        canvas.draw(metal, cut.grown(far, near) if long_axis == "x" else cut.grown(near, far))
    return cut


def contact_li_half(canvas):
    """Half the height of the li pad over one licon: li.5 beyond the cut, or more for li.6."""
    rule = canvas.rules
    size = rule["licon.1"]
    return size / 2 + max(rule["li.5"], canvas.snap_up((rule["li.6"] * 1.2 / size - size) / 2))


def poly_contact(canvas, x, y, npc=True):
    """A licon on poly centred on (x, y): poly pad, npc and an li pad that is long in y."""
    rule = canvas.rules
    licon = canvas.draw("licon", canvas.square(x, y, rule["licon.1"]))
    canvas.draw("poly", licon.grown(rule["licon.8a"]))
    if npc:
        canvas.draw("npc", licon.grown(rule["licon.15"]))
    li = canvas.draw("li", canvas.rect(licon.x0, y - contact_li_half(canvas), licon.x1, y + contact_li_half(canvas)))
    return licon, li


def terminal_lengths(rules):
    """(outer, inner): diffusion lengths of an end terminal and of one between two gates, each with one licon column."""
    outer = rules["licon.11"] + rules["licon.1"] + rules["licon.5c"]
    inner = 2 * rules["licon.11"] + rules["licon.1"]
    return max(outer, rules["poly.7"]), inner


@dataclass
class Strip:
    """One diffusion crossed by gates: channel areas and, for each terminal, its licons and their li."""

    diffusion: Rect
    channels: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    terminals: list = field(default_factory=list)


def strip(canvas, start, low, width, lengths, along, inner=None):
    """Draw the diffusion, licons and li of a row of gates; the caller draws poly and implants.

    Current flows along `along` ("x" or "y"), from start; the channel width runs from low to
    low + width. Terminals between gates are inner long (default: the shortest that holds a licon).
    """
    rule = canvas.rules
    if width < rule["difftap.2"] - 1e-9:
        raise ValueError(f"layout: {width} um is narrower than a transistor may be ({rule['difftap.2']} um)")
    outer, shortest = terminal_lengths(rule)
    inner = shortest if inner is None else inner

    def oriented(a0, a1, b0, b1):
        return canvas.rect(b0, a0, b1, a1) if along == "y" else canvas.rect(a0, b0, a1, b1)

    high = low + width
    spans, a = [], start
    for index, length in enumerate(lengths):
        grown = outer if index == 0 else inner
        spans.append(("terminal", a, a + grown))
        a += grown
        spans.append(("gate", a, a + length))
        a += length
    spans.append(("terminal", a, a + outer))
    diffusion = canvas.draw("diff", oriented(start, a + outer, low, high))

    made = Strip(diffusion)
    size, gap = rule["licon.1"], rule["licon.2"]
    for index, (kind, a0, a1) in enumerate(spans):
        if kind == "gate":
            made.channels.append(oriented(a0, a1, low, high))
            continue
        if index == 0:
            c0 = a1 - rule["licon.11"] - size
        elif index == len(spans) - 1:
            c0 = a0 + rule["licon.11"]
        else:
            c0 = (a0 + a1 - size) / 2
        column = []
        for b in cut_origins(canvas, low, high, size, gap, rule["licon.5c"]):
            column.append(canvas.draw("licon", oriented(canvas.snap(c0), canvas.snap(c0) + size, b, b + size)))
        made.contacts.append(column)
        made.terminals.append(li_cover(canvas, column, "x" if along == "y" else "y"))
    return made
