"""Fingered MOS devices of sky130A"""

import math
import numbers
from typing import NamedTuple

import gdstk

from . import rules
from .shapes import Box, Pin, bounds, cuts, on_grid, rect, row, up

KINDS = {
    "nfet_01v8_lvt": {"implant": "nsdm", "licon_to_diff": rules.POLY_LICON_TO_DIFF, "length": rules.POLY_WIDTH,
                      "lvtn": True},
    "pfet_01v8_lvt": {"implant": "psdm", "licon_to_diff": rules.POLY_LICON_TO_PDIFF, "length": rules.PFET_LVT_LENGTH,
                      "lvtn": True},
    "pfet_01v8": {"implant": "psdm", "licon_to_diff": rules.POLY_LICON_TO_PDIFF, "length": rules.POLY_WIDTH,
                  "lvtn": False},
}
RAIL = 0.3


def check_kind(kind):
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}; known: {', '.join(KINDS)}")
    return kind


def check_size(name, value, least=None):
    """value in um: a real number, positive, on the grid and at least least (a rules.Rule)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a size in um, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} um must be positive")
    if not on_grid(value):
        raise ValueError(f"{name} = {value!r} um is off the {rules.GRID:g} um grid")
    if least is not None and value < least - 1e-9:
        raise ValueError(f"{name} = {value:g} um is under the minimum of {least:g} um ({least.name})")
    return round(float(value), 3)


def check_count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if value < least:
        raise ValueError(f"{name} = {value} is below {least}")
    return int(value)


def spelled(value):
    return f"{value:g}".replace(".", "p")


class Diffusion(NamedTuple):
    """A fingered diffusion as drawn: gate places, contact rows and the met1 box of each strip."""

    diff: Box
    starts: list
    licon_ys: list
    licon_top: float
    lefts: list
    li_box: Box
    m1_low: float
    m1_high: float
    strips: list


def diffusion(cell, w, l, count):
    """count gates of length l across a diffusion w wide, with contacted strips up to met1 between and beside them."""
    inner = rules.LICON + 2 * rules.DIFF_LICON_TO_GATE
    outer = max(rules.DIFF_PAST_GATE, rules.DIFF_LICON_TO_GATE + rules.LICON + rules.DIFF_ENCLOSE_LICON)
    pitch = l + inner
    diff = rect(cell, "diff", Box(0, 0, 2 * outer + count * l + (count - 1) * inner, w))
    starts = [outer + index * pitch for index in range(count)]

    # contact rows and strips
    licon_ys = row(rules.DIFF_ENCLOSE_LICON_END, w - rules.DIFF_ENCLOSE_LICON_END, rules.LICON, rules.LICON_SPACE)
    licon_top = licon_ys[-1] + rules.LICON
    strip = max(rules.MCON + 2 * rules.M1_ENCLOSE_MCON, rules.VIA + 2 * rules.M1_ENCLOSE_VIA)
    lefts = [starts[0] - rules.DIFF_LICON_TO_GATE - rules.LICON] + [x + l + rules.DIFF_LICON_TO_GATE for x in starts]
    li_box = Box(0, min(0, licon_ys[0] - rules.LI_ENCLOSE_LICON_END), rules.LICON,
                 max(w, licon_top + rules.LI_ENCLOSE_LICON_END))
    mcon_ys = row(li_box.y0, li_box.y1, rules.MCON, rules.MCON_SPACE)
    m1_low = min(li_box.y0, mcon_ys[0] - rules.M1_ENCLOSE_MCON_END)
    m1_high = max(li_box.y1, mcon_ys[-1] + rules.MCON + rules.M1_ENCLOSE_MCON_END)
    strips = []
    for left in lefts:
        li = rect(cell, "li", li_box.moved(left, 0))
        cuts(cell, "licon", Box(left, licon_ys[0], left + rules.LICON, licon_top))
        cuts(cell, "mcon", li)
        middle = left + rules.LICON / 2
        strips.append(Box(middle - strip / 2, m1_low, middle + strip / 2, m1_high))
    return Diffusion(diff, starts, licon_ys, licon_top, lefts, li_box, m1_low, m1_high, strips)


class Mos:
    """A fingered nfet_01v8_lvt, pfet_01v8_lvt or pfet_01v8, equal to w=W l=L m=fingers in SPICE.

    The diffusion runs along x from the origin, gates along y. Sources and drains
    alternate from the left, source first. Pins, each a rail across the device:
    S on met1 below the diffusion, G on met1 above the gate strap, D on met2 above
    G. A capacitor joins S and D on the met1 rail below (gate: one plate; S, D and
    body: the other), and its D pin is its S pin. No well, no body tap.

    bbox includes the implants. Two devices of one kind may abut their boxes side
    by side; otherwise keep the boxes rules.IMPLANT_SPACE apart.
    """

    def __init__(self, kind, w, l, fingers, capacitor=False, name=None, rail=RAIL):
        self.kind = check_kind(kind)
        self.w = check_size("w", w, rules.GATE_WIDTH)
        self.l = check_size("l", l, KINDS[kind]["length"])
        self.fingers = check_count("fingers", fingers)
        if not isinstance(capacitor, bool):
            raise ValueError(f"capacitor must be True or False, got {capacitor!r}")
        self.capacitor = capacitor
        self.rail = check_size("rail", rail, max(rules.M1_WIDTH, rules.M2_WIDTH))
        if name is None:
            name = f"{kind}_w{spelled(self.w)}_l{spelled(self.l)}_x{self.fingers}" + ("_cap" if capacitor else "")
        if not isinstance(name, str) or not name:
            raise ValueError(f"a cell name must be a non-empty string, got {name!r}")
        self.model = f"sky130_fd_pr__{kind}"
        self.cell = gdstk.Cell(name)
        self.pins = {}
        self._draw()
        self.bbox = bounds(self.cell)

    def spice(self, name, drain, gate, source, body):
        """The device as a SPICE line of the kit's subcircuit."""
        return f"{name} {drain} {gate} {source} {body} {self.model} w={self.w:g} l={self.l:g} m={self.fingers}"

    def _draw(self):
        cell, w, l, count, kind = self.cell, self.w, self.l, self.fingers, KINDS[self.kind]

        # diffusion, gates and strips
        layout = diffusion(cell, w, l, count)
        self.diff, starts, strips = layout.diff, layout.starts, layout.strips
        licon_top, li_box, m1_low, m1_high = layout.licon_top, layout.li_box, layout.m1_low, layout.m1_high

        # gate strap, contacts and rail
        poly_contact = up(max(w + kind["licon_to_diff"],
                              li_box.y1 + rules.LI_SPACE,
                              m1_high + rules.M1_SPACE + rules.M1_ENCLOSE_MCON,
                              licon_top + rules.NPC_TO_DIFF_LICON + rules.NPC_ENCLOSE_POLY_LICON))
        strap = Box(starts[0], poly_contact - rules.POLY_ENCLOSE_LICON, starts[-1] + l,
                    poly_contact + rules.LICON + rules.POLY_ENCLOSE_LICON)
        least = rules.LICON + 2 * rules.POLY_ENCLOSE_LICON_END + 2 * rules.GRID
        if strap.width < least:
            strap = strap.grow(up((least - strap.width) / 2), 0)
        rect(cell, "poly", strap)
        self.gates = [rect(cell, "poly", Box(x, -rules.GATE_ENDCAP, x + l, strap.y0)) for x in starts]
        contacts = cuts(cell, "licon", Box(strap.x0 + rules.POLY_ENCLOSE_LICON_END, poly_contact,
                                           strap.x1 - rules.POLY_ENCLOSE_LICON_END, poly_contact + rules.LICON))
        li = rect(cell, "li", Box(min(strap.x0, contacts[0].x0 - rules.LI_ENCLOSE_LICON_END), poly_contact,
                                  max(strap.x1, contacts[-1].x1 + rules.LI_ENCLOSE_LICON_END), poly_contact + rules.LICON))
        npc = Box(contacts[0].x0, contacts[0].y0, contacts[-1].x1, contacts[-1].y1)
        rect(cell, "npc", npc.grow(rules.NPC_ENCLOSE_POLY_LICON))
        gate_mcons = cuts(cell, "mcon", li)
        span_x0 = min(strips[0].x0, gate_mcons[0].x0 - rules.M1_ENCLOSE_MCON_END)
        span_x1 = max(strips[-1].x1, gate_mcons[-1].x1 + rules.M1_ENCLOSE_MCON_END)
        gate_rail = rect(cell, "met1", Box(span_x0, poly_contact - rules.M1_ENCLOSE_MCON, span_x1,
                                           poly_contact + rules.LICON + rules.M1_ENCLOSE_MCON))

        # source rail, and drains up to their own rail
        top = m1_low - rules.M1_SPACE
        source_rail = rect(cell, "met1", Box(span_x0, top - self.rail, span_x1, top))
        drain_rail = source_rail
        if not self.capacitor:
            bottom = gate_rail.y1 + rules.M2_SPACE
            drain_rail = rect(cell, "met2", Box(span_x0, bottom, span_x1, bottom + self.rail))
        for index, box in enumerate(strips):
            if index % 2 == 0 or self.capacitor:
                rect(cell, "met1", Box(box.x0, source_rail.y1 - rules.GRID, box.x1, box.y1))
                continue
            rect(cell, "met1", box)
            vias = cuts(cell, "via", Box(box.x0 + rules.M1_ENCLOSE_VIA, box.y0 + rules.M1_ENCLOSE_VIA_END,
                                         box.x1 - rules.M1_ENCLOSE_VIA, box.y1 - rules.M1_ENCLOSE_VIA_END))
            rect(cell, "met2", Box(box.x0, vias[0].y0 - rules.M2_ENCLOSE_VIA_END, box.x1, drain_rail.y0 + rules.GRID))

        # implant and threshold adjust
        # The implant reaches as far as an LVT device's lvtn at the sides, so that devices of one kind
        # can abut side by side, but not above the diffusion, where a pfet's gate contacts lie.
        rect(cell, kind["implant"], self.diff.grow(rules.LVTN_ENCLOSE_GATE, rules.IMPLANT_ENCLOSE_DIFF))
        if kind["lvtn"]:
            rect(cell, "lvtn", self.diff.grow(rules.LVTN_ENCLOSE_GATE))

        self.pins = {"G": Pin("met1", gate_rail), "S": Pin("met1", source_rail),
                     "D": Pin("met1" if self.capacitor else "met2", drain_rail)}
