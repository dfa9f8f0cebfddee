"""Matched pairs and current mirrors on one diffusion, with a dummy gate at each end"""

import gdstk

from . import rules
from .guard import check_name
from .mos import KINDS, RAIL, check_count, check_kind, check_size, diffusion, spelled
from .shapes import Box, Pin, bounds, cuts, down, rect, up

PAIR_KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
DUMMY = "DUMMY"


def check_pair_kind(kind):
    if not isinstance(kind, str) or kind not in PAIR_KINDS:
        raise ValueError(f"unknown device kind {kind!r} for a pair or mirror; known: {', '.join(PAIR_KINDS)}")
    return check_kind(kind)


def drains(order):
    """The nets of the strips between and beside the gates of order (labels, left to right).

    A drain strip serves the gate on each side of it, so the strips alternate drain,
    source, drain, ... from the left: strip j is the drain of gate j's device when j is
    even, the source S when j is odd.
    """
    return [order[min(j, len(order) - 1)] if j % 2 == 0 else "S" for j in range(len(order) + 1)]


def mirror_order(m, n):
    """R and O for m and n gates, left to right, with both centroids on the array's centre, or None.

    Gates that share a drain strip belong to one device, so the gates form units: a lone
    gate at each end that owns an outer drain strip, and pairs around every inner drain
    strip. With m + n odd the right end strip is a source and only the left gate is lone.
    A unit adds the sum of (2 i - (m + n - 1)) over its gates i to its device's offset;
    R's must come to zero, and then O's does too.
    """
    total = m + n
    units = [[0]] + [[i, i + 1] for i in range(1, total - 1, 2)]
    if total % 2 == 0:
        units.append([total - 1])
    weights = [sum(2 * i - (total - 1) for i in unit) for unit in units]

    # what the units from k on can still give R: (gates, offset)
    reach = [set() for _ in range(len(units) + 1)]
    reach[-1].add((0, 0))
    for k in range(len(units) - 1, -1, -1):
        reach[k] = reach[k + 1] | {(count + len(units[k]), offset + weights[k]) for count, offset in reach[k + 1]}
    if (m, 0) not in reach[0]:
        return None

    # left to right, each unit to the device furthest behind its share, as far as the rest allows
    order, count, offset, placed = [], 0, 0, 0
    for k, unit in enumerate(units):
        placed += len(unit)
        choices = [("R", count + len(unit), offset + weights[k]), ("O", count, offset)]
        choices.sort(key=lambda choice: abs(choice[1] - m * placed / total))
        for device, new_count, new_offset in choices:
            if (m - new_count, -new_offset) in reach[k + 1]:
                order += [device] * len(unit)
                count, offset = new_count, new_offset
                break
    return order


class Fingers:
    """Gates side by side on one diffusion, with a dummy gate and its own outer strip at each end.

    Subclasses give the gate labels left to right, the rows of gate contacts (pin name and
    labels, from the diffusion up), the two drains as (label, pin), one led up and one led
    down, and the stem of the default cell name. The diffusion runs along x from the
    origin, gates along y.

    From the top: the upper drain's rail on met2, the gate rails on met1, the diffusion,
    S on met1, the lower drain's rail on met2 and DUMMY on met1. The dummies' gates are
    contacted below the diffusion and joined on li to the outer strips, which run down to
    DUMMY. Every rail spans the strips. All but S are free at their ends, so a cell can
    carry them sideways, and any rail can be reached by a via stack from met3 between the
    strips that cross it. No well, no body tap.

    order holds the gates' labels left to right, DUMMY at the ends; strips the strips'
    nets as pin names; gates the gates' boxes on the diffusion; centre the diffusion's
    middle in x. bbox includes the implants.
    """

    def __init__(self, kind, w, l, order, rows, top, bottom, name, stem, dummies=True, rail=RAIL):
        self.kind = check_pair_kind(kind)
        self.w = check_size("w", w, rules.GATE_WIDTH)
        self.l = check_size("l", l, KINDS[kind]["length"])
        self.rail = check_size("rail", rail, max(rules.M1_WIDTH, rules.M2_WIDTH))
        if name is None:
            name = f"{stem[0]}_{kind}_w{spelled(self.w)}_l{spelled(self.l)}_{stem[1]}"
        self.dummies = dummies
        self.model = f"sky130_fd_pr__{kind}"
        ends = [DUMMY] if dummies else []
        self.order = tuple(ends + list(order) + ends)
        names = {top[0]: top[1], bottom[0]: bottom[1], "S": "S"}
        self.strips = tuple(ends + [names[net] for net in drains(order)] + ends)
        self.cell = gdstk.Cell(check_name(name))
        self.pins = {}
        self._draw(rows, top, bottom)
        self.bbox = bounds(self.cell)

    def _draw(self, rows, top, bottom):
        cell, w, l, kind = self.cell, self.w, self.l, KINDS[self.kind]
        count = len(self.order)

        # diffusion, gate places and strips
        layout = diffusion(cell, w, l, count)
        self.diff, starts, strips = layout.diff, layout.starts, layout.strips
        licon_ys, licon_top, lefts, li_box = layout.licon_ys, layout.licon_top, layout.lefts, layout.li_box
        m1_low, m1_high = layout.m1_low, layout.m1_high
        self.gates = [Box(x, 0, x + l, w) for x in starts]
        self.centre = round(self.diff.width / 2, 4)
        span_x0, span_x1 = strips[0].x0, strips[-1].x1

        # rows of gate contacts above the diffusion, the lowest where Mos puts its strap
        first = up(max(w + kind["licon_to_diff"],
                       li_box.y1 + rules.LI_SPACE,
                       m1_high + rules.M1_SPACE + rules.M1_ENCLOSE_MCON,
                       licon_top + rules.NPC_TO_DIFF_LICON + rules.NPC_ENCLOSE_POLY_LICON))
        step = up(max(rules.LICON + 2 * rules.POLY_ENCLOSE_LICON + rules.POLY_SPACE,
                      rules.LICON + 2 * rules.M1_ENCLOSE_MCON + rules.M1_SPACE))
        least = rules.LICON + 2 * rules.POLY_ENCLOSE_LICON_END + 2 * rules.GRID
        contacts = []
        for level, (pin, labels) in enumerate(rows):
            y = first + level * step
            index = 0
            while index < count:
                if self.order[index] not in labels:
                    index += 1
                    continue
                end = index
                while end + 1 < count and self.order[end + 1] in labels:
                    end += 1

                # A lone gate's pad grows past the gate, which only the top row has room for.
                pad = Box(starts[index], y - rules.POLY_ENCLOSE_LICON, starts[end] + l,
                          y + rules.LICON + rules.POLY_ENCLOSE_LICON)
                if pad.width < least:
                    if level != len(rows) - 1:
                        raise ValueError(f"a lone gate of {l:g} um in row {pin} below the top row has no room")
                    pad = pad.grow(up((least - pad.width) / 2), 0)
                rect(cell, "poly", pad)
                placed = cuts(cell, "licon", Box(pad.x0 + rules.POLY_ENCLOSE_LICON_END, y,
                                                 pad.x1 - rules.POLY_ENCLOSE_LICON_END, y + rules.LICON))
                contacts += placed
                li = rect(cell, "li", Box(min(pad.x0, placed[0].x0 - rules.LI_ENCLOSE_LICON_END), y,
                                          max(pad.x1, placed[-1].x1 + rules.LI_ENCLOSE_LICON_END), y + rules.LICON))
                cuts(cell, "mcon", li)
                for gate in range(index, end + 1):
                    rect(cell, "poly", Box(starts[gate], -rules.GATE_ENDCAP, starts[gate] + l, pad.y0))
                index = end + 1
            self.pins[pin] = Pin("met1", rect(cell, "met1", Box(span_x0, y - rules.M1_ENCLOSE_MCON, span_x1,
                                                                y + rules.LICON + rules.M1_ENCLOSE_MCON)))
        npc = Box(min(box.x0 for box in contacts), min(box.y0 for box in contacts),
                  max(box.x1 for box in contacts), max(box.y1 for box in contacts))
        rect(cell, "npc", npc.grow(rules.NPC_ENCLOSE_POLY_LICON))

        # dummy gates, contacted below the diffusion onto their outer strips' li
        contact = down(min(-kind["licon_to_diff"],
                           licon_ys[0] - rules.NPC_TO_DIFF_LICON - rules.NPC_ENCLOSE_POLY_LICON) - rules.LICON)
        for gate, left in ((0, lefts[0]), (count - 1, lefts[-1])) if self.dummies else ():
            licon = Box(left, contact, left + rules.LICON, contact + rules.LICON)
            pad = Box(min(licon.x0 - rules.POLY_ENCLOSE_LICON_END, starts[gate]),
                      contact - rules.POLY_ENCLOSE_LICON,
                      max(licon.x1 + rules.POLY_ENCLOSE_LICON_END, starts[gate] + l),
                      contact + rules.LICON + rules.POLY_ENCLOSE_LICON)
            rect(cell, "poly", pad)
            rect(cell, "poly", Box(starts[gate], pad.y1, starts[gate] + l, w + rules.GATE_ENDCAP))
            rect(cell, "licon", licon)
            rect(cell, "li", Box(left, contact - rules.LI_ENCLOSE_LICON_END, left + rules.LICON, li_box.y1))
            rect(cell, "npc", licon.grow(rules.NPC_ENCLOSE_POLY_LICON))

        # rails: the upper drain above the gate rails, then S, the lower drain and DUMMY below
        gate_top = max(pin.box.y1 for pin in self.pins.values())
        upper_bottom = gate_top + rules.M2_SPACE
        upper = rect(cell, "met2", Box(span_x0, upper_bottom, span_x1, upper_bottom + self.rail))
        source_top = m1_low - rules.M1_SPACE
        inside = [box for net, box in zip(self.strips, strips) if net != DUMMY]
        source = rect(cell, "met1", Box(inside[0].x0, source_top - self.rail, inside[-1].x1, source_top))
        lower_top = source.y0 - rules.M2_SPACE
        lower = rect(cell, "met2", Box(span_x0, lower_top - self.rail, span_x1, lower_top))
        if self.dummies:
            dummy_top = lower.y0 - rules.M2_SPACE
            dummy = rect(cell, "met1", Box(span_x0, dummy_top - self.rail, span_x1, dummy_top))
            self.pins[DUMMY] = Pin("met1", dummy)

        # strips to their rails
        for net, box in zip(self.strips, strips):
            if net == "S":
                rect(cell, "met1", Box(box.x0, source.y1 - rules.GRID, box.x1, box.y1))
                continue
            if net == DUMMY:
                rect(cell, "met1", Box(box.x0, dummy.y1 - rules.GRID, box.x1, box.y1))
                continue
            rect(cell, "met1", box)
            vias = cuts(cell, "via", Box(box.x0 + rules.M1_ENCLOSE_VIA, box.y0 + rules.M1_ENCLOSE_VIA_END,
                                         box.x1 - rules.M1_ENCLOSE_VIA, box.y1 - rules.M1_ENCLOSE_VIA_END))
            if net == top[1]:
                rect(cell, "met2", Box(box.x0, vias[0].y0 - rules.M2_ENCLOSE_VIA_END, box.x1, upper.y0 + rules.GRID))
            else:
                rect(cell, "met2", Box(box.x0, lower.y1 - rules.GRID, box.x1, vias[-1].y1 + rules.M2_ENCLOSE_VIA_END))

        # implant and threshold adjust, as in Mos
        rect(cell, kind["implant"], self.diff.grow(rules.LVTN_ENCLOSE_GATE, rules.IMPLANT_ENCLOSE_DIFF))
        if kind["lvtn"]:
            rect(cell, "lvtn", self.diff.grow(rules.LVTN_ENCLOSE_GATE))

        self.pins[top[1]] = Pin("met2", upper)
        self.pins["S"] = Pin("met1", source)
        self.pins[bottom[1]] = Pin("met2", lower)

    def _dummies(self, prefix, nets, dummy, body):
        """The two end dummies: drain on the strip inside each, gate and source on DUMMY."""
        if not self.dummies:
            return []
        size = f"{self.model} w={self.w:g} l={self.l:g} m=1"
        return [f"{prefix}D{side} {nets[strip]} {dummy} {dummy} {body} {size}"
                for side, strip in (("L", self.strips[1]), ("R", self.strips[-2]))]


class Pair(Fingers):
    """Two matched devices A and B with a common source, in the order A B B A A B B A ...

    fingers is per device and even. Strips from the left: DUMMY, DA, S, DB, S, DA, ...,
    DA, DUMMY. Pins, each a rail across the device, from the top: DA on met2, GA and GB
    on met1 (GB nearer the diffusion, nothing between them, so a cell may join them), S
    on met1, DB on met2, DUMMY on met1 (the cell ties it to VSS for nfets, VDD for pfets).
    With dummies=False the end gates and DUMMY are left out.
    """

    def __init__(self, kind, w, l, fingers, dummies=True, name=None):
        fingers = check_count("fingers", fingers)
        if fingers % 2:
            raise ValueError(f"fingers = {fingers} per device must be even, for the order A B B A")
        if not isinstance(dummies, bool):
            raise ValueError(f"dummies must be True or False, got {dummies!r}")
        self.fingers = fingers
        super().__init__(kind, w, l, ["A", "B", "B", "A"] * (fingers // 2), [("GB", {"B"}), ("GA", {"A"})],
                         ("A", "DA"), ("B", "DB"), name, ("pair", f"x{fingers}"), dummies)

    def spice(self, prefix, drain_a, gate_a, drain_b, gate_b, source, body, dummy):
        """A, B and the two dummies as SPICE lines of the kit's subcircuit."""
        size = f"{self.model} w={self.w:g} l={self.l:g}"
        return [f"{prefix}A {drain_a} {gate_a} {source} {body} {size} m={self.fingers}",
                f"{prefix}B {drain_b} {gate_b} {source} {body} {size} m={self.fingers}",
                *self._dummies(prefix, {"DA": drain_a, "DB": drain_b, "S": source}, dummy, body)]


class Mirror(Fingers):
    """A current mirror: reference R of m fingers and output O of n, common source, gates joined.

    Both centroids lie on the array's centre (see mirror_order); a ratio whose fingers
    can't be placed so is refused. Pins, from the top: DR on met2, G on met1, S on met1,
    DO on met2, DUMMY on met1. The cell joins DR to G for the diode.
    """

    def __init__(self, kind, w, l, m, n, name=None):
        self.m, self.n = check_count("m", m), check_count("n", n)
        order = mirror_order(self.m, self.n)
        if order is None:
            raise ValueError(f"a mirror of ratio {self.m}:{self.n} can't put both centroids on the array's centre: "
                             f"gates that share a drain strip belong to one device, and no order of them balances "
                             f"(both counts even always works, both odd never does)")
        super().__init__(kind, w, l, order, [("G", {"R", "O"})], ("R", "DR"), ("O", "DO"), name,
                         ("mirror", f"{self.m}to{self.n}"))

    def spice(self, prefix, drain_r, drain_o, gate, source, body, dummy):
        """R, O and the two dummies as SPICE lines of the kit's subcircuit."""
        size = f"{self.model} w={self.w:g} l={self.l:g}"
        return [f"{prefix}R {drain_r} {gate} {source} {body} {size} m={self.m}",
                f"{prefix}O {drain_o} {gate} {source} {body} {size} m={self.n}",
                *self._dummies(prefix, {"DR": drain_r, "DO": drain_o, "S": source}, dummy, body)]
