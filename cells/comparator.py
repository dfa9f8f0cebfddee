"""Layout of the flash comparator: python cells/comparator.py OUT.gds, where OUT's stem names the cell"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from north_shuffle.layout import CapUnits, GuardRing, Mos, Pair, rules
from north_shuffle.layout.guard import TAP_WIDTH
from north_shuffle.layout.shapes import Box, Pin, extend, label, path, place, rect, snap, up, via, write_gds

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
# units to VREFP (A), VREFN (B)
CELLS = {"comparator": {"A": 13, "B": 3}, "comparator_225": {"A": 11, "B": 5}, "comparator_75": {"A": 9, "B": 7}}
PORTS = ("INP", "INN", "GP", "GN", "VREFP", "VREFN", "PHI1", "PHI1E", "PHI2", "STROBE", "OUTP", "OUTN", "DONE",
         "VDD", "VSS")
RAILS = {"ptap": "VSS", "ntap": "VDD"}
SIDES = (("TOPP", "TOPN"), ("D1", "D2"), ("LP", "LN"), ("QP", "QN"), ("QPB", "QNB"), ("HP", "HN"), ("KP", "KN"),
         ("OUTP", "OUTN"), ("INP", "INN"), ("GP", "GN"), ("BPA", "BNA"), ("BPB", "BNB"))
PARTNERS = dict(pair for nets in SIDES for pair in (nets, nets[::-1]))
# spines the others keep away from
SENSITIVE = ("TOPP", "TOPN", "D1", "D2")
KEEP_AWAY = 2.5

# met2 columns in gaps
PITCH = 0.46
WIRE = 0.14
MARGIN = 0.2
EMPTY_GAP = 0.4
COLUMN_END = 0.5

# met3 tracks, met4 spines
TRACK = 0.34
LEVEL = 0.64
SPINE = 0.64
SHORTEST = 0.75
CLEAR = 0.325

# rings
RING_SPACE = 0.65
RING_MARGIN = 0.6
BESIDE_MARGIN = 0.1
RING_GAP = rules.DIFF_SPACE
EDGE = TAP_WIDTH + RING_GAP

# pads and the bus
BUS_DROP = 1.8
PAD3 = 0.245
LANDING = (0.14, 0.185)


class Parts:
    """One cell for each device size, so that equal devices share it."""

    def __init__(self):
        self.made = {}

    def mos(self, kind, w, l, fingers):
        key = ("mos", kind, w, l, fingers)
        if key not in self.made:
            self.made[key] = Mos(kind, w, l, fingers)
        return self.made[key]

    def pair(self, kind, w, l, fingers):
        key = ("pair", kind, w, l, fingers)
        if key not in self.made:
            self.made[key] = Pair(kind, w, l, fingers)
        return self.made[key]


@dataclass
class Slot:
    """A part in a row and the net on each of its pins.

    force gives the gap ("L" or "R") of pins that the floor plan chooses, and for a pair the side of its
    source's stack. ways says how each pin connects: ("column", gap), ("ring", ring's side, gap), ("direct",
    ring's side), ("stack",), or None where a bridge to its neighbour carries it.
    """

    name: str
    part: object
    nets: dict
    force: dict = field(default_factory=dict)
    ways: dict = field(default_factory=dict)
    x: float = 0.0
    origin: float = 0.0
    placed: object = None


@dataclass
class Row:
    """Slots side by side. centre names the slot whose middle goes on the axis (by default the row is
    centred); twins pairs the slots of the P and N sides, (left, right), whose pins leave by mirrored gaps."""

    slots: list
    mirror: bool = False
    centre: str = None
    twins: tuple = ()
    y: float = 0.0
    box: Box = None
    x0: float = 0.0
    x1: float = 0.0
    columns: list = field(default_factory=list)


@dataclass
class Group:
    """One or two rows in a guard ring; of two, the lower is upright and the upper mirrored, both facing the
    channel between them. channel counts the levels there, or for one row those above it, plus two. A ring
    beside the arrays sits between them, narrow; the others span the cell."""

    name: str
    kind: str
    rows: list
    channel: int = 2
    beside: bool = False
    x0: float = 0.0
    x1: float = 0.0
    box: Box = None
    outer: Box = None
    ring: object = None
    columns: list = field(default_factory=list)


@dataclass
class Column:
    """Where a net leaves a pin for its track. kind: "column", a met2 wire in a gap from the pin to the level;
    "ring", one from the pin down or up onto the ring; "stack", a via stack from between a pair's strips and
    met4 to the level; "edge", a via stack from the ring's side onto the level."""

    net: str
    x: float
    y: float
    layer: str
    row: int
    pin: object = None
    kind: str = "column"
    level: float = None


@dataclass
class Segment:
    """A net's met3 track in one ring; a symmetric one spans its mirror image too."""

    net: str
    group: str
    columns: list = field(default_factory=list)
    spines: list = field(default_factory=list)
    level: float = None
    box: Box = None
    symmetric: bool = False

    def span(self):
        xs = [column.x for column in self.columns] + self.spines
        low, high = min(xs) - 0.2, max(xs) + 0.2
        if high - low < SHORTEST:
            middle = (low + high) / 2
            low, high = middle - SHORTEST / 2, middle + SHORTEST / 2
        if self.symmetric:
            low, high = min(low, -high), max(high, -low)
        return snap(low), snap(high)


@dataclass
class Spine:
    """A met4 wire down to a net's segments, from top where it starts above them. A stub is a stack's own
    met4, kept clear here and drawn with the stack."""

    net: str
    x: float
    y0: float
    y1: float
    top: float = None
    stub: bool = False
    segments: list = field(default_factory=list)
    box: Box = None


def mos(parts, name, kind, w, l, m, d, g, s):
    return Slot(name, parts.mos(kind, w, l, m), {"D": d, "G": g, "S": s})


def pair(parts, name, kind, w, l, a, b, s, dummy, force=None):
    """a and b as (drain, gate) of the pair's devices A and B."""
    nets = {"DA": a[0], "GA": a[1], "DB": b[0], "GB": b[1], "S": s, "DUMMY": dummy}
    return Slot(name, parts.pair(kind, w, l, 2), nets, force=force or {})


def floor_plan(parts):
    """The rings, the one between the arrays first, then the others from the top down."""
    n, p = NFET, PFET

    def m(*arguments):
        return mos(parts, *arguments)

    # The input pairs sit between the arrays, one above the other, each with its A fingers outside its B
    # fingers, so that XM1 and XM2 share one centroid. Turned half a turn the quad maps onto itself with
    # P and N exchanged, and so does the wiring: TOPP and D1 leave on the left, TOPN and D2 on the right.
    inputs = Group("n_pairs", "ptap", [
        Row([pair(parts, "XIN2", n, 4, 0.5, ("D2", "TOPN"), ("D1", "TOPP"), "TAIL", "VSS",
                  {"DA": "R", "GA": "R", "DB": "L", "GB": "L", "S": "R"})]),
        Row([pair(parts, "XIN1", n, 4, 0.5, ("D1", "TOPP"), ("D2", "TOPN"), "TAIL", "VSS",
                  {"DA": "L", "GA": "L", "DB": "R", "GB": "R", "S": "L"})], mirror=True),
    ], beside=True)

    # bottom-plate switches and tail
    switches = Group("n_switch", "ptap", [
        Row([m("XSPB", n, 1, 0.15, 1, "BPB", "GP", "INP"), m("XSPA", n, 1, 0.15, 2, "BPA", "GP", "INP"),
             m("XRPB", n, 2, 0.15, 4, "BPB", "PHI2", "VREFN"), m("XT1", n, 1, 0.5, 1, "TAIL", "STROBE", "VSS"),
             m("XRNA", n, 2, 0.15, 12, "BNA", "PHI2", "VREFN"), m("XSNA", n, 1, 0.15, 2, "BNA", "GN", "INN"),
             m("XSNB", n, 1, 0.15, 1, "BNB", "GN", "INN")], centre="XT1"),
    ])

    # references, resets and loads
    loads = Group("p_latch", "ntap", [
        Row([m("XRPA", p, 4, 0.35, 16, "BPA", "PHI2B", "VREFP"), m("XI2P", p, 1, 0.35, 4, "PHI2B", "PHI2", "VDD"),
             m("XI1P", p, 1, 0.35, 1, "PHI1EB", "PHI1E", "VDD"), m("XT2", p, 4, 0.35, 12, "T2", "STROBEB", "VDD"),
             m("XI3P", p, 1, 0.35, 2, "STROBEB", "STROBE", "VDD"),
             m("XRNB", p, 4, 0.35, 4, "BNB", "PHI2B", "VREFP")]),
        Row([m("XR1", p, 1, 0.35, 2, "D1", "STROBE", "VDD"), m("XTP", p, 1, 0.35, 1, "TOPP", "PHI1EB", "VDD"),
             pair(parts, "XMPN", p, 6, 0.35, ("LP", "LN"), ("LN", "LP"), "T2", "VDD"),
             m("XTN", p, 1, 0.35, 1, "TOPN", "PHI1EB", "VDD"), m("XR2", p, 1, 0.35, 2, "D2", "STROBE", "VDD")],
            mirror=True, centre="XMPN", twins=(("XTP", "XTN"), ("XR1", "XR2"))),
    ])

    # SR latch and second stage
    latch = Group("n_latch", "ptap", [
        Row([m("XSP1", n, 4, 0.15, 1, "QPB", "LP", "VSS"), m("XSP2", n, 0.42, 0.15, 1, "QPB", "QP", "HP"),
             m("XSP3", n, 0.42, 0.15, 1, "HP", "PHI1B", "VSS"), m("XSP7", n, 0.42, 0.15, 1, "QP", "QPB", "VSS"),
             m("XBP1", n, 1, 0.15, 1, "OUTP", "QPB", "VSS"), m("XF1", n, 1, 0.15, 1, "DONE", "QPB", "XF"),
             m("XI4N", n, 0.42, 0.15, 1, "PHI1B", "PHI1", "VSS"),
             m("XF2", n, 1, 0.15, 1, "XF", "QNB", "VSS"), m("XBN1", n, 1, 0.15, 1, "OUTN", "QNB", "VSS"),
             m("XSN7", n, 0.42, 0.15, 1, "QN", "QNB", "VSS"), m("XSN3", n, 0.42, 0.15, 1, "HN", "PHI1B", "VSS"),
             m("XSN2", n, 0.42, 0.15, 1, "QNB", "QN", "HN"), m("XSN1", n, 4, 0.15, 1, "QNB", "LN", "VSS")],
            centre="XI4N", twins=(("XSP1", "XSN1"), ("XSP2", "XSN2"), ("XSP3", "XSN3"), ("XSP7", "XSN7"),
                                  ("XBP1", "XBN1"))),
        Row([m("XI1N", n, 0.42, 0.15, 1, "PHI1EB", "PHI1E", "VSS"), m("XI2N", n, 1, 0.15, 2, "PHI2B", "PHI2", "VSS"),
             pair(parts, "XDPN", n, 2, 0.5, ("LP", "D2"), ("LN", "D1"), "VSS", "VSS"),
             pair(parts, "XNPN", n, 1, 0.5, ("LN", "LP"), ("LP", "LN"), "VSS", "VSS"),
             m("XI3N", n, 1, 0.15, 1, "STROBEB", "STROBE", "VSS")], mirror=True),
    ])

    # SR latch PMOS and outputs
    logic = Group("p_logic", "ntap", [
        Row([m("XSP4", p, 1, 0.35, 1, "QPB", "LP", "KP"), m("XSP5", p, 1, 0.35, 1, "KP", "QP", "VDD"),
             m("XSP6", p, 1, 0.35, 1, "KP", "PHI1B", "VDD"), m("XSP8", p, 1, 0.35, 1, "QP", "QPB", "VDD"),
             m("XBP2", p, 1, 0.35, 2, "OUTP", "QPB", "VDD"), m("XF3", p, 1, 0.35, 2, "DONE", "QPB", "VDD"),
             m("XI4P", p, 1, 0.35, 1, "PHI1B", "PHI1", "VDD"), m("XF4", p, 1, 0.35, 2, "DONE", "QNB", "VDD"),
             m("XBN2", p, 1, 0.35, 2, "OUTN", "QNB", "VDD"), m("XSN8", p, 1, 0.35, 1, "QN", "QNB", "VDD"),
             m("XSN6", p, 1, 0.35, 1, "KN", "PHI1B", "VDD"), m("XSN5", p, 1, 0.35, 1, "KN", "QN", "VDD"),
             m("XSN4", p, 1, 0.35, 1, "QNB", "LN", "KN")],
            centre="XI4P", twins=(("XSP4", "XSN4"), ("XSP5", "XSN5"), ("XSP6", "XSN6"), ("XSP8", "XSN8"),
                                  ("XBP2", "XBN2"), ("XF3", "XF4"))),
    ])
    return [inputs, switches, loads, latch, logic]


def local(slot, pin, mirror):
    """A pin's box in the slot's frame, after the row's mirror."""
    box = slot.part.pins[pin].box
    return box.mirrored() if mirror else box


def row_extent(row):
    """The lowest and highest y of a row's parts, from its origin."""
    boxes = [slot.part.bbox.mirrored() if row.mirror else slot.part.bbox for slot in row.slots]
    return min(box.y0 for box in boxes), max(box.y1 for box in boxes)


def outermost(slot, pin, mirror, side):
    """Whether pin is the part's rail nearest the ring's side ("bottom" or "top")."""
    boxes = [local(slot, name, mirror) for name in slot.part.pins]
    mine = local(slot, pin, mirror)
    if side == "bottom":
        return mine.y0 == min(box.y0 for box in boxes)
    return mine.y1 == max(box.y1 for box in boxes)


def pair_source(slot):
    return isinstance(slot.part, Pair)


def overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def mirrored(box):
    """box mirrored about the cell's axis, x = 0."""
    return Box(-box.x1, box.y0, -box.x0, box.y1)


def cut(cell, layer, x, y):
    size = rules.CUTS[layer][0]
    rect(cell, layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def landing(cell, x, y):
    """A via2 from a column onto the met3 track at level y."""
    rect(cell, "met2", Box(x - LANDING[0], y - LANDING[1], x + LANDING[0], y + LANDING[1]))
    cut(cell, "via2", x, y)


def shortest(segments):
    """The x where a spine adds the least track to segments."""
    spans = [(min(column.x for column in segment.columns), max(column.x for column in segment.columns))
             for segment in segments]

    def added(x):
        return sum(max(0, x - high) + max(0, low - x) for low, high in spans)

    candidates = sorted({x for span in spans for x in span})
    best = min(added(x) for x in candidates)
    chosen = [x for x in candidates if added(x) <= best + 1e-9]
    return snap((chosen[0] + chosen[-1]) / 2)


class Plan:
    """Where every part, column, track and spine goes, then the drawing.

    Each pin leaves its part sideways into a gap of its row on a met2 column, up or down to a met3 track of
    its net; tracks lie on levels over the rows and the channel between them. A net in several rings has a
    met4 spine down through them, with a via3 onto its track in each.
    """

    def __init__(self, groups):
        self.groups = groups
        self.pins = {}
        for group in groups:
            for index, row in enumerate(group.rows):
                for slot in row.slots:
                    for pin, net in slot.nets.items():
                        self.pins.setdefault(net, []).append((group, index, slot, pin))
        self.fixed = {}
        self.edges = {}
        self.bridged = []

    # the gaps pins leave by

    def rough(self):
        """Slot centres with an even guess at the gaps."""
        for group in self.groups:
            for row in group.rows:
                width = sum(slot.part.bbox.width for slot in row.slots) + 1.5 * (len(row.slots) + 1)
                x = -width / 2 + 1.5
                for slot in row.slots:
                    slot.x = x + slot.part.bbox.width / 2
                    x += slot.part.bbox.width + 1.5

    def target(self, net, slot):
        """Where the rest of net lies, as an x."""
        xs = [other.x for _, _, other, _ in self.pins[net] if other is not slot] + self.fixed.get(net, [])
        return sum(xs) / len(xs) if xs else slot.x

    def side(self, net, slot):
        return "L" if self.target(net, slot) < slot.x else "R"

    def bridges(self, group, row):
        """Facing met1 rails of one net at one height in neighbouring slots: {(left, pin): (right, pin)}.

        A pair's source rail ends at its dummies' strips, so it is never carried sideways."""
        found = {}
        rail = RAILS[group.kind]

        def free(slot, pin):
            return slot.part.pins[pin].layer == "met1" and not (pair_source(slot) and pin == "S")

        for left, right in zip(row.slots, row.slots[1:]):
            for pin, net in left.nets.items():
                if net == rail or not free(left, pin):
                    continue
                for other, other_net in right.nets.items():
                    a, b = local(left, pin, row.mirror), local(right, other, row.mirror)
                    if other_net == net and free(right, other) and (a.y0, a.y1) == (b.y0, b.y1):
                        found[(left.name, pin)] = (right.name, other)
        return found

    def choose(self, group, index, row, carried):
        """How each pin of a row connects; carried holds the pins that a bridge serves."""
        bottom, top = index == 0, index == len(group.rows) - 1
        rail = RAILS[group.kind]
        for slot in row.slots:
            drains = []
            for pin, net in slot.nets.items():
                if pair_source(slot) and pin == "S":
                    slot.ways[pin] = ("stack",)
                elif (slot.name, pin) in carried:
                    slot.ways[pin] = None
                elif net == rail and bottom and not row.mirror and outermost(slot, pin, False, "bottom"):
                    slot.ways[pin] = ("direct", "bottom")
                elif net == rail and top and row.mirror and outermost(slot, pin, True, "top"):
                    slot.ways[pin] = ("direct", "top")
                elif net == rail:
                    ring_side = "bottom" if bottom and not (top and row.mirror) else "top"
                    slot.ways[pin] = ("ring", ring_side, "L" if slot.x > 0 else "R")
                elif pin in slot.force:
                    slot.ways[pin] = ("column", slot.force[pin])
                elif slot.part.pins[pin].layer == "met2":
                    drains.append(pin)
                else:
                    slot.ways[pin] = ("column", self.side(net, slot))

            # pair drains on both sides
            if len(drains) == 1:
                slot.ways[drains[0]] = ("column", self.side(slot.nets[drains[0]], slot))
            elif drains:
                first, second = (self.target(slot.nets[pin], slot) - slot.x for pin in drains)
                sides = ("L", "R") if first <= second else ("R", "L")
                for pin, side in zip(drains, sides):
                    slot.ways[pin] = ("column", side)

        names = {slot.name: slot for slot in row.slots}
        flip = {"L": "R", "R": "L"}
        for left, right in row.twins:
            for pin, way in names[left].ways.items():
                if way and way[0] in ("column", "ring"):
                    names[right].ways[pin] = way[:-1] + (flip[way[-1]],)

    def sides(self):
        """Bridges, then each pin's way; a bridged chain keeps one column, unless it holds all of a net that
        is no port."""
        self.rough()
        for group in self.groups:
            for index, row in enumerate(group.rows):
                links = self.bridges(group, row)
                self.bridged += [(group, index, left, right) for left, right in links.items()]
                chains = {}
                for left, right in links.items():
                    chains[right] = chains.pop(left, [left]) + [right]

                # one column per chain
                carried = set()
                names = {slot.name: slot for slot in row.slots}
                for chain in chains.values():
                    net = names[chain[0][0]].nets[chain[0][1]]
                    whole = len(chain) == len(self.pins[net]) and net not in PORTS
                    carried.update(chain[0 if whole else 1:])
                self.choose(group, index, row, carried)

    # placing along x

    @staticmethod
    def gap_columns(row):
        """For each gap (before the first slot, between slots, after the last), the pins that leave into it
        from the slot on its left and from the slot on its right, each nearest first.

        A drain rail is met2 like the columns, so its column is nearest its part."""
        gaps = [([], []) for _ in range(len(row.slots) + 1)]
        for index, slot in enumerate(row.slots):
            for side, gap, part in (("L", index, 1), ("R", index + 1, 0)):
                mine = [pin for pin, way in slot.ways.items() if way and way[0] in ("column", "ring")
                        and way[-1] == side]
                mine.sort(key=lambda pin: slot.part.pins[pin].layer != "met2")
                gaps[gap][part].extend((slot, pin) for pin in mine)
        return gaps

    def place_row(self, row):
        gaps = self.gap_columns(row)
        widths = [2 * MARGIN + (len(left) + len(right) - 1) * PITCH if left or right else EMPTY_GAP
                  for left, right in gaps]
        x = -(sum(widths) + sum(slot.part.bbox.width for slot in row.slots)) / 2
        if row.centre:
            index = next(index for index, slot in enumerate(row.slots) if slot.name == row.centre)
            x = -(sum(widths[:index + 1]) + sum(slot.part.bbox.width for slot in row.slots[:index])
                  + row.slots[index].part.bbox.width / 2)
        row.x0 = x
        row.columns = []
        for index, (left, right) in enumerate(gaps):
            order = left + right[::-1]
            row.columns += [(slot, pin, snap(x + MARGIN + position * PITCH))
                            for position, (slot, pin) in enumerate(order)]
            x += widths[index]
            if index < len(row.slots):
                slot = row.slots[index]
                slot.origin = up(x - slot.part.bbox.x0)
                x = slot.origin + slot.part.bbox.x1
        row.x1 = x

    def frame(self):
        """The rings' left and right, symmetric about the axis; the rings across the cell share theirs."""
        wide = [row for group in self.groups if not group.beside for row in group.rows]
        x0 = min(row.x0 for row in wide) - RING_MARGIN
        x1 = max(row.x1 for row in wide) + RING_MARGIN
        self.x0, self.x1 = snap(min(x0, -x1)), snap(max(x1, -x0))
        for group in self.groups:
            if group.beside:
                reach = up(max(max(abs(row.x0), abs(row.x1)) for row in group.rows) + BESIDE_MARGIN)
                group.x0, group.x1 = -reach, reach
            else:
                group.x0, group.x1 = self.x0, self.x1
        self.edges = {"VSS": snap(self.x0 - EDGE + TAP_WIDTH / 2), "VDD": snap(self.x1 + EDGE - TAP_WIDTH / 2)}

    # stacking along y

    def stack_groups(self, top, beside_top):
        """The ring beside the arrays from beside_top down, the others from top down."""
        for group in self.groups:
            extents = [row_extent(row) for row in group.rows]
            y = (beside_top if group.beside else top) - EDGE
            if len(group.rows) == 2:
                lower, upper = group.rows
                upper.y = up(y - extents[1][1])
                channel = 2 * CLEAR + (group.channel - 1) * LEVEL
                lower.y = snap(upper.y + extents[1][0] - channel - extents[0][1])
            else:
                group.rows[0].y = up(y - max(group.channel - 2, 0) * LEVEL - extents[0][1])
            for row, (low, high) in zip(group.rows, extents):
                row.box = Box(group.x0, row.y + low, group.x1, row.y + high)
            group.box = Box(group.x0, snap(group.rows[0].box.y0), group.x1, snap(max(group.rows[-1].box.y1, y)))
            group.outer = group.box.grow(EDGE)
            if group.beside:
                top = min(top, group.outer.y0 - RING_SPACE)
            else:
                top = group.outer.y0 - RING_SPACE

    def reach(self, group, index):
        """The lowest and highest level that a column of row index may land on."""
        low, high = group.outer.y0 + TRACK / 2, group.outer.y1 - TRACK / 2
        if len(group.rows) == 2:
            if index == 0:
                high = group.rows[1].box.y0 - CLEAR
            else:
                low = group.rows[0].box.y1 + CLEAR
        return low, high

    # columns, spines, levels

    def columns(self):
        self.segments = {}
        self.blockers = []
        for group in self.groups:
            found = []
            for index, row in enumerate(group.rows):
                found += [self.stack_column(slot, row, index) for slot in row.slots if slot.ways.get("S") == ("stack",)]
                for slot, pin, x in row.columns:
                    layer = slot.part.pins[pin].layer
                    box = local(slot, pin, row.mirror).moved(slot.origin, row.y)
                    column = Column(slot.nets[pin], x, snap(box.center[1]), layer, index, Pin(layer, box))
                    way = slot.ways[pin]
                    if way[0] == "ring":
                        side = group.outer.y0 if way[1] == "bottom" else group.outer.y1 - TAP_WIDTH
                        column.kind, column.level = "ring", snap(side + TAP_WIDTH / 2)
                    found.append(column)
            if not group.beside:
                rail = RAILS[group.kind]
                found.append(Column(rail, self.edges[rail], group.outer.y0, "met1", -1, kind="edge"))
            group.columns = found
            for column in found:
                if column.kind != "ring":
                    key = (group.name, column.net)
                    self.segments.setdefault(key, Segment(column.net, group.name)).columns.append(column)

    def stack_column(self, slot, row, index):
        """A pair's S, reached between an A drain strip and a source strip, clear of the fixed spines."""
        part, net = slot.part, slot.nets["S"]
        box = local(slot, "S", row.mirror).moved(slot.origin, row.y)
        places = [snap(slot.origin + part.gates[j].center[0]) for j in range(len(part.strips) - 1)
                  if {part.strips[j], part.strips[j + 1]} == {"DA", "S"}]
        want = self.fixed.get(net, [slot.x])[0]
        taken = [x for name, xs in self.fixed.items() if name != net for x in xs]
        places.sort(key=lambda x: (any(abs(x - other) < SPINE for other in taken), abs(x - want)))
        if "S" in slot.force:
            places.sort(key=lambda x: x if slot.force["S"] == "L" else -x)
        x, y = places[0], snap(box.center[1])
        self.blockers.append((net, Box(x - PAD3, y - PAD3, x + PAD3, y + PAD3)))
        return Column(net, x, y, "met1", index, Pin("met1", box), kind="stack")

    def spines(self, starts):
        """A met4 spine for each net in more than one ring, one down each side onto the rings of its supply,
        and those of starts: {net: (x, top, names of the rings it serves, or None for all)}."""
        groups = {group.name: group for group in self.groups}
        nets = {}
        for segment in self.segments.values():
            nets.setdefault(segment.net, []).append(segment)
        chosen = []

        def attach(spine, found):
            spine.segments = found
            for segment in found:
                segment.spines.append(spine.x)
            chosen.append(spine)

        def extent(found):
            return (min(groups[segment.group].outer.y0 for segment in found),
                    max(groups[segment.group].outer.y1 for segment in found))

        for net, (x, top, serves) in starts.items():
            found = [segment for segment in nets.get(net, []) if serves is None or segment.group in serves]
            if not found:
                raise ValueError(f"{net} starts a spine but reaches no ring")
            attach(Spine(net, x, extent(found)[0], top, top=top), found)
        for net, x in self.edges.items():
            found = [segment for segment in nets[net] if not groups[segment.group].beside]
            attach(Spine(net, x, *extent(found)), found)
        for group in self.groups:
            chosen += [Spine(column.net, column.x, group.outer.y0, group.outer.y1, stub=True)
                       for column in group.columns if column.kind == "stack"]

        def free(net, away, tracks=()):
            found = nets[net]
            # inside the ring between arrays
            narrow = [groups[segment.group] for segment in found if groups[segment.group].beside]
            span = (narrow[0].x0 + 0.5, narrow[0].x1 - 0.5) if narrow else (self.x0 + 1, self.x1 - 1)
            heights = extent(found)
            attach(Spine(net, self.free_x(net, shortest(found), heights, chosen, span, away, tracks), *heights), found)

        def urgency(net):
            return not any(groups[segment.group].beside for segment in nets[net]), -len(nets[net])

        # Other spines keep off the sensitive nets' spines and tracks, which they would pass on one side only.
        rest = [net for net, found in nets.items() if len(found) > 1 and net not in starts and net not in self.edges]
        for net in sorted(net for net in rest if net in SENSITIVE):
            free(net, 0)
        tracks = [(segment.span(), groups[segment.group].outer) for net in SENSITIVE for segment in nets.get(net, [])]
        for net in sorted((net for net in rest if net not in SENSITIVE), key=urgency):
            free(net, KEEP_AWAY, tracks)
        self.spine_list = chosen

        # symmetric tracks near the axis
        sensitive = [spine for spine in chosen if spine.net in SENSITIVE]
        zone = max(abs(spine.x) for spine in sensitive) + KEEP_AWAY
        for segment in self.segments.values():
            group = groups[segment.group]
            crossed = any(spine.y0 < group.outer.y1 and group.outer.y0 < spine.y1 for spine in sensitive)
            x0, x1 = segment.span()
            segment.symmetric = crossed and segment.net not in PARTNERS and x0 < zone and -zone < x1

    @staticmethod
    def free_x(net, want, heights, chosen, span, away, tracks=()):
        """The x nearest want within span for a spine of net over heights, SPINE from the other nets' spines
        of chosen there, away from the sensitive ones, and off tracks, ((x0, x1), ring's outer box)."""
        def clear(x, spine):
            return spine.net == net or abs(x - spine.x) >= max(SPINE, away if spine.net in SENSITIVE else 0) \
                or spine.y1 < heights[0] - 0.5 or spine.y0 > heights[1] + 0.5

        def off(x, track):
            (x0, x1), outer = track
            return not x0 - 0.5 < x < x1 + 0.5 or outer.y1 < heights[0] or outer.y0 > heights[1]

        for step in range(round((span[1] - span[0]) / rules.GRID) + 1):
            for x in (snap(want + step * rules.GRID), snap(want - step * rules.GRID)):
                if span[0] <= x <= span[1] and all(clear(x, spine) for spine in chosen) \
                        and all(off(x, track) for track in tracks):
                    return x
        raise ValueError(f"no room for a spine near x = {want} between {span[0]} and {span[1]}")

    def levels(self):
        """Each segment on a level of its ring: reachable from its columns' rows, free along its span, clear
        of met3 pads of other nets and of the other row's columns; a P net's partner on the same level where
        it fits. Returns a ring that ran out of levels."""
        for group in self.groups:
            low, high = group.outer.y0 + TRACK / 2, group.outer.y1 - TRACK / 2
            anchor = up(group.rows[0].box.y1 + CLEAR) if len(group.rows) == 2 else up(low)
            first = anchor - math.floor((anchor - low) / LEVEL + 1e-9) * LEVEL
            levels = [snap(first + k * LEVEL) for k in range(int((high - first) / LEVEL + 1e-9) + 1)]
            channel = (group.rows[0].box.y1, group.rows[-1].box.y0) if len(group.rows) == 2 else (0, 0)
            used = {level: [] for level in levels}
            placed = [column for column in group.columns if column.kind == "ring"]
            blockers = [(net, box) for net, box in self.blockers if overlap(group.outer, box)]
            mine = {segment.net: segment for segment in self.segments.values() if segment.group == group.name}

            def rank(segment):
                rows = {column.row for column in segment.columns if column.kind == "column"}
                ys = [column.y for column in segment.columns if column.kind != "edge"] or [low]
                middle = sum(ys) / len(ys)
                return lambda level: ((channel[0] < level < channel[1]) != (len(rows) == 2), abs(level - middle))

            def fits(segment, level):
                rows = {column.row for column in segment.columns if column.kind == "column"}
                bottom = max([self.reach(group, row)[0] for row in rows] + [low])
                top = min([self.reach(group, row)[1] for row in rows] + [high])
                if any(column.kind == "edge" for column in segment.columns):
                    # edge pads off corners
                    bottom, top = max(bottom, group.outer.y0 + 0.8), min(top, group.outer.y1 - 0.8)
                x0, x1 = segment.span()
                track = Box(x0, level - TRACK / 2, x1, level + TRACK / 2).grow(rules.M3_SPACE)
                return bottom - 1e-9 <= level <= top + 1e-9 \
                    and not any(x0 < other[1] + rules.M3_SPACE and other[0] < x1 + rules.M3_SPACE
                                for other in used[level]) \
                    and not any(net != segment.net and overlap(track, box) for net, box in blockers) \
                    and not any(self.clash(column, level, other) for column in segment.columns for other in placed)

            def put(segment, level):
                segment.level = level
                used[level].append(segment.span())
                for column in segment.columns:
                    column.level = level
                placed.extend(segment.columns)

            order = sorted(mine.values(), key=lambda segment: (-len({column.row for column in segment.columns}),
                                                               segment.span()[0] - segment.span()[1]))
            for segment in order:
                if segment.level is not None:
                    continue
                partner = mine.get(PARTNERS.get(segment.net))
                options = sorted(levels, key=rank(segment))
                if partner is not None and partner.level is None:
                    for level in options:
                        if fits(segment, level):
                            put(segment, level)
                            if fits(partner, level):
                                put(partner, level)
                                break
                            segment.level = None
                            used[level].pop()
                            del placed[len(placed) - len(segment.columns):]
                    if segment.level is not None:
                        continue
                for level in options:
                    if fits(segment, level):
                        put(segment, level)
                        break
                else:
                    return group
        return None

    @staticmethod
    def clash(column, level, other):
        """Whether column, landing on level, runs into other, a column of the other row."""
        if column.kind not in ("column", "ring") or other.kind not in ("column", "ring"):
            return False
        if column.row == other.row or abs(column.x - other.x) >= PITCH - 1e-9:
            return False
        low, high = sorted((column.y, level))
        other_low, other_high = sorted((other.y, other.level))
        return low - COLUMN_END < other_high and other_low < high + COLUMN_END

    def check_bridges(self):
        """A bridge runs under its gap's columns: their via pads must clear it."""
        for group, index, (left, pin), (right, other) in self.bridged:
            row = group.rows[index]
            slots = {slot.name: slot for slot in row.slots}
            a, b = slots[left].placed.pins[pin].box, slots[right].placed.pins[other].box
            for column in group.columns:
                if column.row == index and column.kind in ("column", "ring") and column.layer == "met1" \
                        and a.x1 < column.x < b.x0 and column.net != slots[left].nets[pin] \
                        and abs(column.y - a.center[1]) < 0.16 + a.height / 2 + rules.M1_SPACE:
                    raise ValueError(f"the bridge of {left} {pin} to {right} {other} runs into a via of {column.net}")

    # drawing the plan

    def draw(self, cell):
        for group in self.groups:
            for row in group.rows:
                for slot in row.slots:
                    slot.placed = place(cell, slot.part, slot.origin, row.y, mirror=row.mirror)
            group.ring = GuardRing(group.box, group.kind, name=f"guard_{group.name}")
            place(cell, group.ring, 0, 0)

            # rails onto the ring
            for row in group.rows:
                for slot in row.slots:
                    for pin, way in slot.ways.items():
                        if way and way[0] == "direct":
                            strap(cell, slot.placed.pins[pin].box, group.ring.sides[way[1]])
        self.check_bridges()

        # bridges across gaps
        for group, index, (left, pin), (right, other) in self.bridged:
            slots = {slot.name: slot for slot in group.rows[index].slots}
            a, b = slots[left].placed.pins[pin].box, slots[right].placed.pins[other].box
            rect(cell, "met1", Box(a.x1 - 0.1, a.y0, b.x0 + 0.1, a.y1))

        # columns and stacks
        for group in self.groups:
            for column in group.columns:
                if column.kind == "stack":
                    stack(cell, column)
                elif column.kind == "edge":
                    via(cell, (column.x, column.level), "met1", "met3")
                else:
                    wire(cell, column)

        # tracks on levels
        for segment in self.segments.values():
            x0, x1 = segment.span()
            segment.box = rect(cell, "met3", Box(x0, segment.level - TRACK / 2, x1, segment.level + TRACK / 2))

        # spines through rings
        for spine in self.spine_list:
            if spine.stub:
                continue
            levels = [segment.level for segment in spine.segments]
            high = spine.top if spine.top is not None else max(levels) + TRACK / 2
            spine.box = rect(cell, "met4", Box(spine.x - TRACK / 2, snap(min(levels) - TRACK / 2),
                                               spine.x + TRACK / 2, snap(high)))
            for level in levels:
                cut(cell, "via3", spine.x, level)


def wire(cell, column):
    """A column: the rail carried to it, a via up from a met1 rail, met2 to the level, and there a via2
    onto the track or, for a ring column, a via down onto the ring."""
    x, y, end = column.x, column.y, column.level
    extend(cell, column.pin, x)
    if column.layer == "met1":
        via(cell, (x, y), "met1", "met2")
    if abs(end - y) < 0.6:
        # Pads this close would leave a notch between them.
        rect(cell, "met2", Box(x - 0.16, min(y, end) - LANDING[1], x + 0.16, max(y, end) + LANDING[1]))
    else:
        path(cell, "met2", [(x, y), (x, end)], WIRE)
    if column.kind == "ring":
        via(cell, (x, end), "met1", "met2")
    else:
        landing(cell, x, end)


def stack(cell, column):
    """met1 to met3 on a pair's source rail, its met2 within the rail's height (the drain rails lie
    just above and below), then met4 down or up to the level, or met3 where the level is near."""
    x, y, level = column.x, column.y, column.level
    cut(cell, "via", x, y)
    rect(cell, "met2", Box(x - 0.185, y - 0.14, x + 0.185, y + 0.14))
    cut(cell, "via2", x, y)
    rect(cell, "met3", Box(x - PAD3, y - PAD3, x + PAD3, y + PAD3))
    if abs(level - y) < 2 * PAD3 + rules.M3_SPACE:
        rect(cell, "met3", Box(x - PAD3, min(y - PAD3, level - TRACK / 2), x + PAD3,
                               max(y + PAD3, level + TRACK / 2)))
        return
    low, high = sorted((y, level))
    rect(cell, "met4", Box(x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2))
    cut(cell, "via3", x, y)
    cut(cell, "via3", x, level)


def strap(cell, rail, side):
    """A rail joined on met1 to the ring's side beyond it, as wide as the rail."""
    if side.y1 <= rail.y0:
        rect(cell, "met1", Box(rail.x0, side.y0, rail.x1, rail.y1))
    else:
        rect(cell, "met1", Box(rail.x0, rail.y0, rail.x1, side.y1))


def build(name):
    """The cell of name, one of CELLS."""
    return layout(name)[0]


def layout(name):
    """The cell of name and the plan that drew it."""
    if name not in CELLS:
        raise ValueError(f"no comparator named {name!r}; known: {', '.join(CELLS)}")
    cell = gdstk.Cell(name)
    parts = Parts()
    groups = floor_plan(parts)
    units = CapUnits(CELLS[name], 2.0)
    plan = Plan(groups)
    pitch = up(2.0 + 2 * rules.M3_ENCLOSE_CAPM + rules.BOTTOM_PLATE_SPACE)

    def arrays(half):
        """The P array's origin where the arrays are 2 half apart, and where each bottom plate drops."""
        origin = -up(half + units.bbox.x1)
        gaps = [snap(origin + column * pitch + 2.0 + (pitch - 2.0) / 2) for column in range(units.columns - 1)]
        return origin, {"BPA": gaps[-1], "BPB": gaps[0], "BNA": -gaps[-1], "BNB": -gaps[0]}

    # sides from a guess, then rows
    _, drops = arrays(4.7)
    plan.fixed = {net: [x] for net, x in drops.items()}
    plan.fixed.update({"TOPP": [-3.3], "TOPN": [3.3]})
    plan.sides()
    for group in groups:
        for row in group.rows:
            plan.place_row(row)
    plan.frame()

    # arrays, N mirroring P
    beside = next(group for group in groups if group.beside)
    reach = max(max(abs(row.x0), abs(row.x1)) for row in beside.rows) + SHORTEST / 2 - MARGIN
    origin, drops = arrays(reach + rules.CAPM_TO_M3 - rules.M3_ENCLOSE_CAPM)
    cell.add(gdstk.Reference(units.cell, (origin, 0)))
    cell.add(gdstk.Reference(units.cell, (-origin, 0), rotation=math.pi, x_reflection=True))
    top_plate = units.pins["T"].box.moved(origin, 0)
    rails = {}
    for pin, (net, mirror_net) in {"A": ("BPA", "BNA"), "B": ("BPB", "BNB")}.items():
        rails[net] = units.pins[pin].box.moved(origin, 0)
        rails[mirror_net] = mirrored(rails[net])

    # top plates down the middle
    outer_column = min(x for row in beside.rows for _, _, x in row.columns)
    top_y = snap(top_plate.center[1])
    bus_y = snap(-BUS_DROP)
    starts = {"TOPP": (outer_column, top_y, None), "TOPN": (-outer_column, top_y, None)}
    starts.update({net: (x, bus_y, None) for net, x in drops.items()})
    plan.fixed = {net: [x] for net, (x, _, _) in starts.items()}
    plan.fixed.update({net: [x] for net, x in plan.edges.items()})

    # rings grown until every track fits
    for _ in range(40):
        plan.stack_groups(snap(bus_y - PAD3 - rules.M3_SPACE), snap(top_plate.y0 - 0.4))
        plan.columns()
        plan.spines(starts)
        full = plan.levels()
        if full is None:
            break
        full.channel += 1
    else:
        raise ValueError("the rings ran out of levels")
    for segment in plan.segments.values():
        if segment.group == beside.name and max(-segment.span()[0], segment.span()[1]) > reach:
            raise ValueError(f"{segment.net}'s track between the arrays comes within capm.11 of them")
    plan.draw(cell)

    # pair ring onto the ring below
    below = next(group for group in groups if not group.beside)
    if below.kind != beside.kind:
        raise ValueError("the ring between the arrays must sit on a ring of its kind")
    for x in (beside.x0 + 0.2, beside.x1 - 0.2):
        rect(cell, "met1", Box(snap(x - 0.15), below.ring.sides["top"].y0, snap(x + 0.15),
                               beside.ring.sides["bottom"].y1))

    # top rails to their spines
    for x, end in ((outer_column, top_plate.x1), (-outer_column, -top_plate.x1)):
        rect(cell, "met4", Box(min(x - TRACK / 2, end), top_plate.y0, max(x + TRACK / 2, end), top_plate.y1))

    # bottom plates to their spines
    for net, x in drops.items():
        y = snap(rails[net].center[1])
        cut(cell, "via", x, y)
        rect(cell, "met2", Box(x - 0.13, y - 0.16, x + 0.13, y + 0.16))
        path(cell, "met2", [(x, y), (x, bus_y)], WIRE)
        via(cell, (x, bus_y), "met2", "met4")

    # supplies on spines, ports on tracks
    for spine in plan.spine_list:
        if plan.edges.get(spine.net) == spine.x:
            label(cell, spine.net, Pin("met4", spine.box))
    for net in PORTS:
        if net not in plan.edges:
            segment = next(segment for segment in plan.segments.values() if segment.net == net)
            label(cell, net, Pin("met3", segment.box))
    return cell, plan


def main():
    if len(sys.argv) != 2:
        sys.exit(f"usage: python cells/comparator.py OUT.gds, where OUT is one of {', '.join(CELLS)}")
    out = Path(sys.argv[1])
    if out.stem not in CELLS:
        sys.exit(f"error: no comparator cell named {out.stem!r}: the output's stem names the cell, "
                 f"one of {', '.join(CELLS)}")
    write_gds(build(out.stem), out)


if __name__ == "__main__":
    main()
