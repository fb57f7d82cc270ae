"""The whole receive channel as one strip of a column's pitch (cells/rx_channel.spice): the five
drawn leaves placed as GDS subcells from the PMUT's end (in, at the bottom) to the ADC's end (out,
at the top), and joined by straight wires placed here by hand on met4 and met5.

    y  ^   buf                      out pin on the top edge
       |   tgc                      code pins on the left edge, beside the tgc's decoder
       |   lna_core | bias          vref pin on the left edge
       |   lna_in                   in pin on the bottom edge
       +------------------------> x   (at most 195 um)

vdd and vss are two met5 rails along the strip's left edge, each leaf's own left-edge rail
joining them through a via stack in the margin. Leaf ports are found by their labels in each
leaf's GDS; every via stack into a leaf is checked against that leaf's metal, so that a wire
lands on its own pin and on nothing else. Coordinates are integers in nm.
"""

import pathlib
import sys

import gdstk

from draw import Layout, nm, write

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

METAL = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LEVEL = {68: 1, 69: 2, 70: 3, 71: 4, 72: 5}
PITCH_MAX = 195000          # one wavelength at 7.58 MHz in water: a column's pitch

# met5 and via4: 0.8 um cut, met4 0.19 um and met5 0.31 um round it; met5 1.6 um wide and apart
VIA4 = 800
M4_PAD = 1200
M5_W = 1600
SPACE = {1: 140, 2: 140, 3: 300, 4: 300, 5: 1600}
PAD = {1: 320, 2: 370, 3: 500, 4: 500}


class Leaf:
    """A drawn leaf: its GDS cell, placed with its lower left corner at (x, y); its port shapes
    and its metal, in the strip's coordinates."""

    def __init__(self, name):
        library = gdstk.read_gds(str(GDS / f"{name}.gds"), unit=1e-6)
        tops = [cell for cell in library.top_level() if cell.name == name]
        if not tops:
            sys.exit(f"layout/rx_channel.py: no top cell {name} in build/gds/{name}.gds")
        self.name, self.cell, self.library = name, tops[0], library
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (nm(x0), nm(y0), nm(x1), nm(y1))
        self.width, self.height = self.box[2] - self.box[0], self.box[3] - self.box[1]
        self.x = self.y = 0
        self.metal = {level: [] for level in LEVEL.values()}
        for polygon in self.cell.get_polygons(depth=None):
            if polygon.layer in LEVEL and polygon.datatype == 20:
                (a, b), (c, d) = polygon.bounding_box()
                self.metal[LEVEL[polygon.layer]].append((nm(a), nm(b), nm(c), nm(d)))
        self.ports = {}
        for text in self.cell.labels:
            if text.texttype != 16 or text.layer not in LEVEL:
                continue
            level = LEVEL[text.layer]
            px, py = nm(text.origin[0]), nm(text.origin[1])
            shapes = [r for r in self.metal[level] if r[0] <= px <= r[2] and r[1] <= py <= r[3]]
            if not shapes:
                sys.exit(f"layout/rx_channel.py: {name}'s port {text.text} has no metal under its label")
            self.ports.setdefault(text.text, []).append((level, px, py, shapes))

    def place(self, x, y):
        """lower left corner of the leaf's bounding box at (x, y)"""
        self.x, self.y = x - self.box[0], y - self.box[1]

    @property
    def left(self):
        return self.x + self.box[0]

    @property
    def right(self):
        return self.x + self.box[2]

    @property
    def bottom(self):
        return self.y + self.box[1]

    @property
    def top(self):
        return self.y + self.box[3]

    def port(self, name):
        """level and label point of a port, in the strip's coordinates"""
        if name not in self.ports:
            sys.exit(f"layout/rx_channel.py: {self.name} has no port {name}")
        level, px, py, _ = self.ports[name][0]
        return level, self.x + px, self.y + py

    def pin_shapes(self, name):
        level, _, _, shapes = self.ports[name][0]
        return level, [(self.x + a, self.y + b, self.x + c, self.y + d) for a, b, c, d in shapes]

    def clashes(self, level, rect, own=()):
        """the leaf's pieces of metal on a level within its spacing of rect, other than own"""
        a, b, c, d = rect
        s = SPACE[level]
        found = []
        for r in self.metal.get(level, []):
            r = (self.x + r[0], self.y + r[1], self.x + r[2], self.y + r[3])
            if r in own:
                continue
            if r[0] < c + s and r[2] > a - s and r[1] < d + s and r[3] > b - s:
                found.append(r)
        return found


class Strip:
    def __init__(self, leaves):
        self.lay = Layout("rx_channel")
        self.leaves = leaves

    def check(self, net, level, rect, own=()):
        """a piece of the strip's metal on a level must keep clear of every leaf's metal, except
        the pin it lands on (own)"""
        for leaf in self.leaves.values():
            found = leaf.clashes(level, rect, own)
            if found:
                sys.exit(f"layout/rx_channel.py: {net} on met{level} at {rect} comes within "
                         f"{SPACE[level]} nm of {leaf.name}'s metal at {found[0]}")

    def stack(self, net, x, y, lo, hi, own=()):
        """via stack from met lo to met hi at (x, y), every pad checked"""
        for level in range(lo, hi):
            if level < 4:
                self.lay.via(x, y, level, level + 1)
            else:
                self.lay.box("via4", x, y, VIA4)
                self.lay.box("met4", x, y, M4_PAD)
                self.lay.box("met5", x, y, M5_W)
        for level in range(lo, hi + 1):
            size = {5: M5_W, 4: M4_PAD if hi == 5 else PAD[4]}.get(level, PAD.get(level))
            if level == lo:
                continue
            h = size // 2
            self.check(net, level, (x - h, y - h, x + h, y + h), own)

    def wire(self, net, level, points, width):
        """straight segments through the points on one metal, each checked"""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.lay.wire(f"met{level}", x0, y0, x1, y1, width)
            h = width // 2
            self.check(net, level, (min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h))

    def land(self, net, leaf, port, x=None, y=None, hi=5):
        """a via stack from a leaf's pin up to met hi, at a point on the pin (default: its label)"""
        level, px, py = leaf.port(port)
        x, y = (px if x is None else x), (py if y is None else y)
        _, shapes = leaf.pin_shapes(port)
        if not any(a <= x <= c and b <= y <= d for a, b, c, d in shapes):
            sys.exit(f"layout/rx_channel.py: ({x}, {y}) is not on {leaf.name}'s pin {port}")
        self.stack(net, x, y, level, hi, own=shapes)
        return x, y
