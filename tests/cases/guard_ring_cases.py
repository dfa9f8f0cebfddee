"""Small GDS cells for the guard-ring check, written at test time"""

import gdstk

from north_shuffle.layout import GuardRing, IsolatedWell, Mim, Mos, rules
from north_shuffle.layout.guard import TAP_WIDTH, sides
from north_shuffle.layout.shapes import Box, Pin, label, place, rect, snap, via

LENGTHS = {"nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}
IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}
# x of the second device of a cell, far enough for rings and wells not to meet
APART = 12


class Case:
    """One top cell: devices, rings and labels, and where each device's diffusion centre lies."""

    def __init__(self, name="top"):
        self.cell = gdstk.Cell(name)
        self.parts = {}
        self.rings = 0
        self.centres = []

    def device(self, kind, x=0):
        """A two-finger device of 1 um width with its origin at (x, 0); returns its box."""
        if kind not in self.parts:
            self.parts[kind] = Mos(kind, 1, LENGTHS[kind], 2)
        part = self.parts[kind]
        placed = place(self.cell, part, x, 0)
        centre = part.diff.moved(x, 0).center
        self.centres.append((round(centre[0], 3), round(centre[1], 3)))
        return placed.bbox

    def guard_ring(self, box, kind, net):
        """Our GuardRing round box, its bottom side labelled net (None: no label)."""
        self.rings += 1
        ring = GuardRing(box, kind, name=f"ring{self.rings}")
        place(self.cell, ring, 0, 0)
        if net:
            label(self.cell, net, Pin("met1", ring.sides["bottom"]))
        return ring

    def drawn_ring(self, box, kind, net, gap=None):
        """A tap ring of plain rectangles round box, contacted and labelled net on its bottom side.

        gap cuts the top side at its middle; a gap of 0 leaves two halves that abut. An ntap
        ring gets n-well over the ring only.
        """
        inner = box.grow(rules.DIFF_SPACE)
        outer = inner.grow(TAP_WIDTH)
        pieces = sides(inner, outer)
        if gap is not None:
            top = pieces.pop("top")
            cut = snap(top.center[0])
            pieces["top left"] = Box(top.x0, top.y0, cut, top.y1)
            pieces["top right"] = Box(cut + gap, top.y0, top.x1, top.y1)
        for piece in pieces.values():
            rect(self.cell, "tap", piece)
        for piece in sides(inner.grow(-rules.IMPLANT_ENCLOSE_DIFF), outer.grow(rules.IMPLANT_ENCLOSE_DIFF)).values():
            rect(self.cell, IMPLANTS[kind], piece)
        if kind == "ntap":
            for piece in sides(inner.grow(-rules.NWELL_ENCLOSE_NTAP), outer.grow(rules.NWELL_ENCLOSE_NTAP)).values():
                rect(self.cell, "nwell", piece)

        # contact and label
        x, y = snap(outer.center[0]), snap((outer.y0 + inner.y0) / 2)
        rect(self.cell, "licon", Box(x - rules.LICON / 2, y - rules.LICON / 2, x + rules.LICON / 2, y + rules.LICON / 2))
        pads = via(self.cell, (x, y), "li", "met1")
        if net:
            label(self.cell, net, Pin("met1", pads["met1"]))

    def well(self, box):
        """n-well over box grown by the ring's gap and tap, as an ntap ring's well would be."""
        rect(self.cell, "nwell", box.grow(rules.DIFF_SPACE + TAP_WIDTH + rules.NWELL_ENCLOSE_NTAP))

    def write(self, directory, name, *others):
        """The cell, and any other top cells, in directory/name.gds; returns the path."""
        cells = {}
        for top in (self.cell, *others):
            for cell in (top, *top.dependencies(True)):
                cells[cell.name] = cell
        library = gdstk.Library()
        library.add(*cells.values())
        path = directory / f"{name}.gds"
        library.write_gds(path)
        return path


def good(directory):
    """An nfet in a p+ ring on VSS and a pfet in an n+ ring on VDD."""
    case = Case()
    case.guard_ring(case.device("nfet_01v8_lvt"), "ptap", "VSS")
    case.guard_ring(case.device("pfet_01v8_lvt", APART), "ntap", "VDD")
    return case.write(directory, "good"), case.centres


def broken(directory, gap, kind="nfet_01v8_lvt"):
    """One device in a drawn ring of the right kind whose top side has a gap (0: its halves abut)."""
    case = Case()
    box = case.device(kind)
    if kind.startswith("pfet"):
        case.well(box)
        case.drawn_ring(box, "ntap", "VDD", gap)
    else:
        case.drawn_ring(box, "ptap", "VSS", gap)
    return case.write(directory, "broken"), case.centres


def bare(directory):
    """An nfet and no ring at all."""
    case = Case()
    case.device("nfet_01v8_lvt")
    return case.write(directory, "bare"), case.centres


def wrong_tap(directory, kind):
    """An nfet in an n+ ring (n-well under the ring only), or a pfet in its n-well in a p+ ring."""
    case = Case()
    box = case.device(kind)
    if kind.startswith("pfet"):
        rect(case.cell, "nwell", box.grow(rules.NWELL_ENCLOSE_PDIFF))
        case.drawn_ring(box.grow(rules.NWELL_ENCLOSE_PDIFF + rules.PTAP_TO_NWELL), "ptap", "VSS")
    else:
        case.drawn_ring(box, "ntap", "VDD")
    return case.write(directory, "wrong_tap"), case.centres


def wrong_net(directory, net):
    """An nfet in a closed p+ ring labelled net (None: unlabelled)."""
    case = Case()
    case.guard_ring(case.device("nfet_01v8_lvt"), "ptap", net)
    return case.write(directory, "wrong_net"), case.centres


def stacked(directory):
    """An nfet in a p+ ring whose net goes up to met3 and on to a MIM's bottom plate, labelled VSS
    on met4 over a via3; the MIM's top plate, over via3 on its capm, is labelled VDD."""
    case = Case()
    ring = case.guard_ring(case.device("nfet_01v8_lvt"), "ptap", None)
    side = ring.sides["bottom"]
    x, y = snap(side.center[0]), snap(side.center[1])
    start = via(case.cell, (x, y), "met1", "met3")["met3"]

    # met3 on to the MIM, with VSS on met4 on the way
    mim = place(case.cell, Mim(2, 2), snap(ring.outer.x1 + 3), snap(y - 1))
    plate = mim.pins["B"].box
    rect(case.cell, "met3", Box(start.x0, start.y0, plate.x0 + 0.5, start.y1))
    label(case.cell, "VSS", Pin("met4", via(case.cell, (snap(ring.outer.x1), y), "met3", "met4")["met4"]))
    label(case.cell, "VDD", mim.pins["T"])
    return case.write(directory, "stacked"), case.centres


def pair(directory, ringed_first):
    """Two nfets side by side, only the first (or only the second) in a p+ ring on VSS."""
    case = Case()
    for index in range(2):
        box = case.device("nfet_01v8_lvt", index * APART)
        if (index == 0) == ringed_first:
            case.guard_ring(box, "ptap", "VSS")
    return case.write(directory, "pair"), case.centres


def isolated(directory, body):
    """An nfet in an isolated p-well, its body ring labelled body and its n+ well ring VDD."""
    case = Case()
    well = IsolatedWell(case.device("nfet_01v8_lvt"))
    place(case.cell, well, 0, 0)
    label(case.cell, body, Pin("met1", well.body_sides["bottom"]))
    label(case.cell, "VDD", Pin("met1", well.well_sides["bottom"]))
    return case.write(directory, "isolated"), case.centres


def unknown(directory):
    """An nfet in an n+ ring whose n-well covers it too: n+ diffusion in n-well is no MOS of the check."""
    case = Case()
    case.guard_ring(case.device("nfet_01v8_lvt"), "ntap", "VDD")
    return case.write(directory, "unknown"), case.centres


def empty(directory):
    """A p+ ring on VSS round nothing."""
    case = Case()
    case.guard_ring(Box(0, 0, 2, 2), "ptap", "VSS")
    return case.write(directory, "empty"), case.centres


def two_tops(directory):
    """Two top cells, each a good nfet in a p+ ring: the second is called other."""
    first, second = Case(), Case("other")
    for case in (first, second):
        case.guard_ring(case.device("nfet_01v8_lvt"), "ptap", "VSS")
    return first.write(directory, "two_tops", second.cell), first.centres


def garbled(directory):
    """Bytes that are no GDS."""
    path = directory / "garbled.gds"
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4096)))
    return path


def truncated(directory):
    """The good case's GDS cut in half."""
    path, _ = good(directory)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path
