"""Rectangles, cut arrays, via stacks and pins on named sky130A layers"""

import datetime
import math
import numbers
from dataclasses import dataclass
from typing import NamedTuple

import gdstk

from . import rules

NM_PER_GRID = round(rules.GRID * 1000)


def snap(value):
    """value in um, on the nearest grid point."""
    return round(value * 1000 / NM_PER_GRID) * NM_PER_GRID / 1000


def up(value):
    """value in um, on the next grid point at or above it."""
    return math.ceil(round(value * 1000, 3) / NM_PER_GRID) * NM_PER_GRID / 1000


def down(value):
    """value in um, on the next grid point at or below it."""
    return math.floor(round(value * 1000, 3) / NM_PER_GRID) * NM_PER_GRID / 1000


def on_grid(value):
    return abs(value * 1000 / NM_PER_GRID - round(value * 1000 / NM_PER_GRID)) < 1e-6


@dataclass(frozen=True)
class Box:
    """An axis-aligned rectangle in um, lower left to upper right."""

    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"a box corner is a number of um, got {name} = {value!r}")
            object.__setattr__(self, name, round(value, 4))
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"a box needs x0 <= x1 and y0 <= y1, got {self}")

    @property
    def width(self):
        return round(self.x1 - self.x0, 4)

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)

    @property
    def area(self):
        return self.width * self.height

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def mirrored(self):
        """The box mirrored about the x axis."""
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and self.x1 >= other.x1 and self.y1 >= other.y1

    def on_grid(self):
        return all(on_grid(value) for value in (self.x0, self.y0, self.x1, self.y1))


class Pin(NamedTuple):
    """A terminal: its routing layer and its rectangle."""

    layer: str
    box: Box

    def moved(self, dx, dy):
        return Pin(self.layer, self.box.moved(dx, dy))


def rect(cell, layer, box):
    """box on a drawing layer of rules.LAYERS."""
    if layer not in rules.LAYERS:
        raise ValueError(f"unknown layer {layer!r}; known: {', '.join(rules.LAYERS)}")
    number, datatype = rules.LAYERS[layer]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    return box


def row(start, end, size, space):
    """Lower edges of as many cuts of size as fit between start and end, centred on the grid."""
    length = round(end - start, 4)
    if length < size - 1e-9:
        return []
    count = int(math.floor(round((length - size) / (size + space), 6))) + 1
    used = count * size + (count - 1) * space
    first = start + down((length - used) / 2)
    return [round(first + index * (size + space), 4) for index in range(count)]


def cuts(cell, layer, region):
    """Fill region with legal cuts of layer (licon, mcon, via, via2, via3); region already allows for the enclosures."""
    if layer not in rules.CUTS:
        raise ValueError(f"unknown cut layer {layer!r}; known: {', '.join(rules.CUTS)}")
    size, space = rules.CUTS[layer]
    xs, ys = row(region.x0, region.x1, size, space), row(region.y0, region.y1, size, space)
    if not xs or not ys:
        raise ValueError(f"no {layer} of {size:g} um ({size.name}) fits in {region.width:g} x {region.height:g} um")
    return [rect(cell, layer, Box(x, y, x + size, y + size)) for x in xs for y in ys]


def enclosed(box, around, along):
    """The part of box where cuts may lie: around on the short sides' normal, along on the long axis's ends."""
    if box.width >= box.height:
        return Box(box.x0 + along, box.y0 + around, box.x1 - along, box.y1 - around)
    return Box(box.x0 + around, box.y0 + along, box.x1 - around, box.y1 - along)


def check_metal(layer, box):
    if layer not in rules.METAL:
        raise ValueError(f"unknown routing layer {layer!r}; known: {', '.join(rules.METAL)}")
    width, _space, area = rules.METAL[layer]
    if min(box.width, box.height) < width - 1e-9:
        raise ValueError(f"{layer} of {box.width:g} x {box.height:g} um is narrower than {width:g} um ({width.name})")
    if box.area < area - 1e-9:
        raise ValueError(f"{layer} of {box.area:.4f} um2 is under the minimum area {area:g} um2 ({area.name})")


def span(bottom, top, what):
    """The indices in rules.STACK of bottom and top, which what joins going up."""
    for layer in (bottom, top):
        if layer not in rules.STACK:
            raise ValueError(f"unknown routing layer {layer!r}; known: {', '.join(rules.STACK)}")
    low, high = rules.STACK.index(bottom), rules.STACK.index(top)
    if low >= high:
        raise ValueError(f"{what} goes up: {bottom} is not below {top}")
    return low, high


def via_stack(cell, box, bottom, top):
    """Metal on every layer from bottom to top over box, joined by cut arrays (li, met1, met2, met3, met4)."""
    low, high = span(bottom, top, "a via stack")
    for layer in rules.STACK[low:high + 1]:
        check_metal(layer, box)
        rect(cell, layer, box)
    placed = []
    for lower, upper in zip(rules.STACK[low:high], rules.STACK[low + 1:high + 1]):
        cut, below, above = rules.STACK_CUTS[(lower, upper)]
        placed += cuts(cell, cut, enclosed(box, max(below[0], above[0]), max(below[1], above[1])))
    return placed


def check_point(point, what):
    """point as (x, y) in um on the grid, for a message that names what is put there."""
    if not isinstance(point, tuple | list) or len(point) != 2 or not all(
            not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value) for value in point):
        raise ValueError(f"{what} goes at a point (x, y) in um, got {point!r}")
    if not (on_grid(point[0]) and on_grid(point[1])):
        raise ValueError(f"{what} at {tuple(point)} is off the {rules.GRID:g} um grid")
    return point


def via(cell, point, bottom, top):
    """One cut on each level from bottom to top (li, met1, met2, met3, met4), centred on point.

    Each metal gets a square pad that encloses its cuts by the larger enclosure all round
    and holds the layer's minimum area. Returns the pads, {layer: Box}.
    """
    low, high = span(bottom, top, "a via")
    x, y = check_point(point, "a via")
    sides = {layer: math.sqrt(rules.METAL[layer][2]) for layer in rules.STACK[low:high + 1]}
    for lower, upper in zip(rules.STACK[low:high], rules.STACK[low + 1:high + 1]):
        cut, below, above = rules.STACK_CUTS[(lower, upper)]
        size = rules.CUTS[cut][0]
        sides[lower] = max(sides[lower], size + 2 * max(below))
        sides[upper] = max(sides[upper], size + 2 * max(above))
        rect(cell, cut, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    pads = {}
    for layer, side in sides.items():
        half = up(side / 2)
        pads[layer] = rect(cell, layer, Box(x - half, y - half, x + half, y + half))
    return pads


def path(cell, layer, points, width):
    """A wire of width through points (in um), each step horizontal or vertical, with square ends and corners."""
    if layer not in rules.METAL:
        raise ValueError(f"unknown routing layer {layer!r}; known: {', '.join(rules.METAL)}")
    least = rules.METAL[layer][0]
    if isinstance(width, bool) or not isinstance(width, numbers.Real) or not math.isfinite(width):
        raise ValueError(f"a wire's width is a number of um, got {width!r}")
    if width < least - 1e-9:
        raise ValueError(f"a {layer} wire of {width:g} um is narrower than {least:g} um ({least.name})")
    if not isinstance(points, tuple | list) or len(points) < 2:
        raise ValueError(f"a wire needs two points or more, got {points!r}")
    for point in points:
        check_point(point, "a wire's corner")
    half = width / 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"a wire runs straight, not from {(x0, y0)} to {(x1, y1)}")
        box = Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        if not box.on_grid():
            raise ValueError(f"a wire of width {width:g} um through {(x0, y0)} has edges off the {rules.GRID:g} um grid")
        boxes.append(rect(cell, layer, box))
    return boxes


def label(cell, text, pin):
    """A port: the pin shape on the layer's pin purpose and the text at its centre on the label purpose."""
    if pin.layer not in rules.PINS:
        raise ValueError(f"pins go on {', '.join(rules.PINS)}, not {pin.layer!r}")
    number, datatype = rules.PINS[pin.layer]
    cell.add(gdstk.rectangle((pin.box.x0, pin.box.y0), (pin.box.x1, pin.box.y1), layer=number, datatype=datatype))
    number, texttype = rules.LABELS[pin.layer]
    cell.add(gdstk.Label(text, (snap(pin.box.center[0]), snap(pin.box.center[1])), layer=number, texttype=texttype))


class Placed(NamedTuple):
    """A part where it landed in a cell: its pins and its bbox."""

    pins: dict
    bbox: Box


def place(cell, part, x, y, mirror=False):
    """A reference to part.cell in cell, mirrored about the x axis first if mirror, with its origin at (x, y).

    part is anything with cell, pins and bbox (a Mos, a Mim, a ring).
    """
    check_point((x, y), "a part")
    if not isinstance(mirror, bool):
        raise ValueError(f"mirror must be True or False, got {mirror!r}")
    cell.add(gdstk.Reference(part.cell, (x, y), x_reflection=mirror))

    def land(box):
        return (box.mirrored() if mirror else box).moved(x, y)

    return Placed({name: Pin(pin.layer, land(pin.box)) for name, pin in part.pins.items()}, land(part.bbox))


def around(boxes):
    """The smallest Box holding every box of boxes."""
    boxes = list(boxes) if isinstance(boxes, (list, tuple)) or hasattr(boxes, "__next__") else None
    if not boxes or not all(isinstance(box, Box) for box in boxes):
        raise ValueError(f"around() takes one or more Boxes, got {boxes!r}")
    found = boxes[0]
    for box in boxes[1:]:
        found = found.union(box)
    return found


def middle(box):
    """The centre of box, on the grid."""
    return snap(box.center[0]), snap(box.center[1])


def between(left, right):
    """The x halfway between two placed parts, on the grid."""
    if left.bbox.x1 > right.bbox.x0:
        raise ValueError(f"{left.bbox} does not lie left of {right.bbox}")
    return snap((left.bbox.x1 + right.bbox.x0) / 2)


def extend(cell, pin, x):
    """pin's rail carried on its layer to x."""
    check_point((x, pin.box.y0), "a rail's end")
    box = pin.box
    return rect(cell, pin.layer, Box(min(box.x0, x), box.y0, max(box.x1, x), box.y1))


def side_by_side(cell, parts, x, y):
    """parts, each (name, part, gap to the next box), side by side from x with their origins at
    height y: {name: Placed}."""
    placed = {}
    for name, part, gap in parts:
        placed[name] = place(cell, part, up(x - part.bbox.x0), y)
        x = placed[name].bbox.x1 + gap
    return placed


def bounds(cell):
    """The bounding box of everything in cell, as a Box."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Box(x0, y0, x1, y1)


# GDS files carry this date, so that a generator writes the same bytes every time
STAMP = datetime.datetime(2000, 1, 1)


def write_gds(top, path):
    """top and every cell under it to a GDS file at path."""
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    library.write_gds(str(path), timestamp=STAMP)
