"""Common-centroid arrays of MIM sub-units with a ring of dummies"""

import math
from collections.abc import Mapping, Sequence

import gdstk

from . import rules
from .guard import check_name
from .mim import MODEL, Mim
from .mos import RAIL, check_count, check_size, spelled
from .shapes import Box, Pin, bounds, cuts, down, place, rect, snap, up

# met3 round each capm: room for a via2 (switch side) or a via3 (dummy tie) outside it
MARGIN = up(max(rules.CAPM_TO_VIA2 + rules.VIA2 + rules.M3_ENCLOSE_VIA2,
                rules.CAPM_TO_VIA3 + rules.VIA3 + rules.M3_ENCLOSE_VIA3_END))
# met4 straps of the summing node, and the met3 shield under each of them
STRAP = 0.5
SHIELD = 1.0
STREET = 2 * rules.BOTTOM_PLATE_SPACE + SHIELD
# met2 tracks under the columns, and met1 rails under the array
TRACK = rules.VIA2 + 2 * rules.M2_ENCLOSE_VIA2
TRACK_PITCH = TRACK + rules.M2_SPACE
RAIL_PITCH = 2 * RAIL
RAIL_GAP = 0.5
# sides of a cap_mim_m3_1 that the kit's device generator draws (sky130A.tcl, wmin to wmax)
MIM_SIDES = (2.0, 30.0)
# pin names of the summing node and of the dummies' tie
TOP = "top"
DUMMY = "dummy"


def check_units(units):
    """units as a sequence of distinct names fit for pins, none of them top or dummy."""
    if isinstance(units, (str, bytes)) or not isinstance(units, Sequence) or not units:
        raise ValueError(f"units must be a non-empty sequence of unit names, got {units!r}")
    for name in units:
        if not isinstance(name, str) or not name or any(character.isspace() for character in name):
            raise ValueError(f"a unit name must be a non-empty string without spaces, got {name!r}")
        if name in (TOP, DUMMY):
            raise ValueError(f"a unit can't be named {name}: {name} is a pin of the array")
    if len(set(units)) != len(units):
        raise ValueError(f"unit names must be distinct, got {list(units)}")
    return tuple(units)


def check_sub_unit(size):
    """size in um of a square sub-unit, inside the range of the kit's cap_mim_m3_1 device."""
    size = check_size("size", size)
    if not MIM_SIDES[0] - 1e-9 <= size <= MIM_SIDES[1] + 1e-9:
        raise ValueError(f"size = {size:g} um is outside the {MIM_SIDES[0]:g} to {MIM_SIDES[1]:g} um sides "
                         f"of the kit's {MODEL} device")
    return size


def grid(count):
    """rows and columns of the most nearly square grid of exactly count places."""
    rows = max(divisor for divisor in range(1, math.isqrt(count) + 1) if count % divisor == 0)
    return rows, count // rows


def centroids(placement):
    """{unit: (row, column)} of the mean place of each unit in placement."""
    found = {}
    for (row, column), unit in placement.items():
        found.setdefault(unit, []).append((row, column))
    return {unit: (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))
            for unit, places in found.items()}


def check_placement(placement, units, per_unit):
    """placement as rows of unit names, each unit per_unit times, every centroid on the grid's centre:
    {(row, column): unit}, with row 0 at the bottom."""
    if isinstance(placement, (str, bytes)) or not isinstance(placement, Sequence) or not placement:
        raise ValueError(f"placement must be rows of unit names, got {placement!r}")
    if any(isinstance(line, (str, bytes)) or not isinstance(line, Sequence) for line in placement):
        raise ValueError(f"each placement row must be a sequence of unit names, got {placement!r}")
    rows = [list(line) for line in placement]
    if not all(isinstance(unit, str) for line in rows for unit in line):
        raise ValueError(f"placement entries must be unit names, got {placement!r}")
    if len({len(line) for line in rows}) != 1 or not rows[0]:
        raise ValueError(f"placement rows must be equally long and not empty, got {placement!r}")
    found = {(row, column): unit for row, line in enumerate(reversed(rows)) for column, unit in enumerate(line)}
    unknown = sorted({unit for unit in found.values() if unit not in units}, key=str)
    if unknown:
        raise ValueError(f"placement names {unknown}, which are not units ({', '.join(units)})")
    for unit in units:
        count = sum(1 for value in found.values() if value == unit)
        if count != per_unit:
            raise ValueError(f"placement has {count} sub-units of {unit}, not {per_unit}")
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for unit, (row, column) in centroids(found).items():
        if abs(row - centre[0]) > 1e-9 or abs(column - centre[1]) > 1e-9:
            raise ValueError(f"placement is not common-centroid: {unit} has its centroid at row {row:g}, "
                             f"column {column:g}, the grid's centre is at row {centre[0]:g}, column {centre[1]:g}")
    return found


def arrange(units, per_unit):
    """{(row, column): unit} with per_unit sub-units of each unit, every unit's centroid on the centre.

    Places are taken in pairs mirrored through the centre, from the centre out, and dealt to
    the units in the order 1 2 .. n n .. 2 1 1 2 .., so each unit gets inner and outer pairs.
    Within a ring of equal distance a unit takes the pair with the fewest of its own sub-units
    beside it. A unit with an odd count needs the centre place itself, which only a grid of odd
    rows and columns has, and only one unit can take it.
    """
    rows, columns = grid(len(units) * per_unit)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    odd = [unit for unit in units if per_unit % 2]
    middle = [(row, column) for row in range(rows) for column in range(columns)
              if (row, column) == (rows - 1 - row, columns - 1 - column)]
    if len(odd) > len(middle):
        raise ValueError(f"{len(units)} units of {per_unit} sub-units cannot be common-centroid: an odd count "
                         f"needs the centre place, and a {rows} x {columns} grid has {len(middle)} for "
                         f"{len(odd)} units")

    def distance(place):
        rise, run = place[0] - centre[0], place[1] - centre[1]
        return round(rise ** 2 + run ** 2, 9), math.atan2(rise, run)

    pairs = sorted({tuple(sorted((place, (rows - 1 - place[0], columns - 1 - place[1]))))
                    for place in ((row, column) for row in range(rows) for column in range(columns))
                    if place not in middle}, key=lambda pair: distance(pair[0]))
    found = {place: unit for place, unit in zip(middle, odd)}
    order = list(units) + list(reversed(units))
    wanted = dict.fromkeys(units, per_unit // 2)

    def crowding(pair, unit):
        return sum(1 for row, column in pair for place, other in found.items()
                   if other == unit and max(abs(row - place[0]), abs(column - place[1])) == 1)

    turn = 0
    while pairs:
        while not wanted[order[turn % len(order)]]:
            turn += 1
        unit = order[turn % len(order)]
        ring = [pair for pair in pairs if distance(pair[0])[0] == distance(pairs[0][0])[0]]
        pair = min(ring, key=lambda pair: crowding(pair, unit))
        pairs.remove(pair)
        wanted[unit] -= 1
        turn += 1
        found[pair[0]] = found[pair[1]] = unit
    return found


class CentroidArray:
    """cap_mim_m3_1 sub-units of size x size um in common centroid, with a ring of dummies.

    Each of the units has per_unit sub-units, placed so that every unit's centroid is the
    array's centre (placement, rows of unit names from the top, or dealt by arrange()).
    A ring of dummy sub-units surrounds them; a dummy's top plate is tied to its bottom plate
    by via3 and its bottom plate to the met3 shield, so no dummy floats.

    Every bottom plate (met3) lies 1.2 um (capm.2b) inside a met3 shield mesh, the dummy
    tie, with one strip in every street. The summing node joins the top plates by a met4
    stub on each side of each unit sub-unit onto met4 straps that run over the shield strips
    of the streets between the units' columns, and leaves by one strap up through the top
    dummy row. So every unit sub-unit has the same met4 over its own plate and none over
    another's, and no strap of the summing node lies over anything but its own plates and
    the shield.

    The switch side runs on met2 tracks under each column of units, one per unit with a
    shield track on either side, each the full height of the array: a unit's sub-unit drops
    a via2 from its plate's lower margin onto its own unit's track. Below the array the
    tracks meet one met1 rail per unit, the rails again between shield rails and all the
    array's width. So every unit's wiring has the same length and the same neighbours, and
    no strap of the summing node crosses it.

    Pins: one per unit on met1 (its rail), top (met4, the summing node) and dummy (met3,
    the shield's left side). boxes maps each place of the core to its sub-unit's capm box,
    sub_units lists them as (unit, capm box) and dummies lists the dummies' capm boxes;
    spice() gives the units' sub-units as SPICE lines.
    """

    def __init__(self, units, per_unit, size, placement=None, name=None):
        self.units = check_units(units)
        self.per_unit = check_count("the sub-units per unit", per_unit)
        self.size = check_sub_unit(size)
        bundle = len(self.units) * TRACK_PITCH + TRACK / 2
        if bundle > self.size / 2 + MARGIN + 1e-9:
            raise ValueError(f"{len(self.units)} units need sub-units of at least {up(2 * (bundle - MARGIN)):g} um "
                             f"for their tracks under each plate, got size = {self.size:g} um")
        if placement is None:
            self.placement = arrange(self.units, self.per_unit)
        else:
            self.placement = check_placement(placement, self.units, self.per_unit)
        self.rows = 1 + max(row for row, _ in self.placement)
        self.columns = 1 + max(column for _, column in self.placement)
        if name is None:
            name = f"centroid_{'_'.join(self.units)}_x{self.per_unit}_s{spelled(self.size)}"
        self.cell = gdstk.Cell(check_name(name))
        self.unit = Mim(self.size, self.size, name=f"{name}_unit")
        # even in grid steps, so that streets have their middles on the grid
        self.pitch = 2 * up((self.size + 2 * MARGIN + STREET) / 2)
        self.pins = {}
        self._draw()
        self.bbox = bounds(self.cell)

    @property
    def sub_units(self):
        """(unit, capm box) of every unit sub-unit, row by row from the bottom."""
        return [(self.placement[place], box) for place, box in self.boxes.items()]

    def site(self, row, column):
        """The centre of the place at (row, column) of the ring's grid, the core from (1, 1)."""
        return column * self.pitch, row * self.pitch

    def capm(self, row, column, size):
        """The capm box of a sub-unit of size at (row, column), centred on its place to the grid."""
        x, y = self.site(row, column)
        half = down(size / 2)
        return Box(x - half, y - half, x - half + size, y - half + size)

    def _draw(self):
        cell, pitch = self.cell, self.pitch
        rows, columns = self.rows + 2, self.columns + 2

        # sub-units and dummies, each on a plate with a margin
        self.dummies, self.boxes = [], {}
        for row in range(rows):
            for column in range(columns):
                box = self.capm(row, column, self.size)
                place(cell, self.unit, box.x0, box.y0)
                rect(cell, "met3", box.grow(MARGIN))
                unit = self.placement.get((row - 1, column - 1))
                if unit is None:
                    self._dummy(box, row, column)
                    self.dummies.append(box)
                else:
                    self.boxes[(row - 1, column - 1)] = box

        # shield mesh: a strip in the middle of every street and round the outside
        half = SHIELD / 2
        outer = Box(-pitch / 2 - half, -pitch / 2 - half, (columns - 0.5) * pitch + half, (rows - 0.5) * pitch + half)
        self.strips = {"row": [], "column": []}
        for index in range(-1, rows):
            y = (index + 0.5) * pitch
            self.strips["row"].append(rect(cell, "met3", Box(outer.x0, y - half, outer.x1, y + half)))
        for index in range(-1, columns):
            x = (index + 0.5) * pitch
            self.strips["column"].append(rect(cell, "met3", Box(x - half, outer.y0, x + half, outer.y1)))
        self.pins[DUMMY] = Pin("met3", self.strips["column"][0])

        self._summing(outer)
        self._switch_side(outer)

    def _dummy(self, box, row, column):
        """Top plate to bottom plate by via3 in the lower margin, bottom plate to the shield."""
        reach = rules.CAPM_TO_VIA3 + rules.VIA3
        rect(self.cell, "met4", Box(box.x0, box.y0 - reach - rules.M4_ENCLOSE_VIA3, box.x1, box.y0))
        cuts(self.cell, "via3", Box(box.x0 + rules.M4_ENCLOSE_VIA3, box.y0 - reach,
                                    box.x1 - rules.M4_ENCLOSE_VIA3, box.y0 - rules.CAPM_TO_VIA3))

        # met3 across the street to the shield, on the side away from the core
        x, y = self.site(row, column)
        plate, half, reach = box.grow(MARGIN), SHIELD / 2, self.pitch / 2
        if column == 0:
            bridge = Box(x - reach, y - half, plate.x0, y + half)
        elif column == self.columns + 1:
            bridge = Box(plate.x1, y - half, x + reach, y + half)
        elif row == 0:
            bridge = Box(x - half, y - reach, x + half, plate.y0)
        else:
            bridge = Box(x - half, plate.y1, x + half, y + reach)
        rect(self.cell, "met3", bridge)

    def _summing(self, outer):
        """Stubs from each unit sub-unit's top plate to the straps over the core's column streets."""
        cell, pitch = self.cell, self.pitch
        half = STRAP / 2
        bottom = self.capm(1, 0, self.size).y0 - MARGIN
        top = self.capm(self.rows, 0, self.size).y1 + MARGIN
        straps = [rect(cell, "met4", Box((index + 0.5) * pitch - half, bottom, (index + 0.5) * pitch + half, top))
                  for index in range(self.columns + 1)]
        for (row, column), box in self.boxes.items():
            _, y = self.site(row + 1, column + 1)
            rect(cell, "met4", Box(straps[column].x0, y - half, box.x0 + STRAP, y + half))
            rect(cell, "met4", Box(box.x1 - STRAP, y - half, straps[column + 1].x1, y + half))

        # one strap up through the top dummy row to the pin
        middle = straps[self.columns // 2]
        self.pins[TOP] = Pin("met4", rect(cell, "met4", Box(middle.x0, top, middle.x1, outer.y1)))

    def _switch_side(self, outer):
        """met2 tracks under every core column, met1 rails under the array, vias to each unit's own."""
        cell = self.cell
        nets = [DUMMY]
        for unit in self.units:
            nets += [unit, DUMMY]

        # rails below the shield, as wide as the array
        rails = []
        top = outer.y0 - RAIL_GAP
        for index, net in enumerate(nets):
            y = top - index * RAIL_PITCH
            rails.append((net, rect(cell, "met1", Box(outer.x0, y - RAIL, outer.x1, y))))
            if net != DUMMY:
                self.pins[net] = Pin("met1", rails[-1][1])

        # tracks, each from the lowest rail to the top of the shield
        low = rails[-1][1].y0 - rules.M2_ENCLOSE_VIA_END
        offsets = [snap((index - (len(nets) - 1) / 2) * TRACK_PITCH) for index in range(len(nets))]
        tracks = {}
        for column in range(1, self.columns + 1):
            centre, _ = self.site(0, column)
            for net, offset in zip(nets, offsets):
                x = centre + offset - TRACK / 2
                track = rect(cell, "met2", Box(x, low, x + TRACK, outer.y1))
                tracks[(column, net)] = track
                for rail_net, rail in rails:
                    if rail_net == net:
                        self._cut(cell, "via", track, rail)
                if net == DUMMY:
                    for strip in self.strips["row"]:
                        self._cut(cell, "via2", track, strip)

        # each unit sub-unit onto its own track, in its plate's lower margin
        for (row, column), box in self.boxes.items():
            track = tracks[(column + 1, self.placement[(row, column)])]
            middle = snap((track.x0 + track.x1) / 2)
            y = box.y0 - rules.CAPM_TO_VIA2 - rules.VIA2
            rect(cell, "via2", Box(middle - rules.VIA2 / 2, y, middle + rules.VIA2 / 2, y + rules.VIA2))

    @staticmethod
    def _cut(cell, layer, track, crossing):
        """One cut of layer where a vertical track crosses a horizontal rail or strip, centred on both."""
        size = rules.CUTS[layer][0]
        x = snap((track.x0 + track.x1) / 2)
        y = snap((crossing.y0 + crossing.y1) / 2)
        rect(cell, layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def spice(self, prefix, top, nets, dummy=None):
        """One SPICE line of the kit's subcircuit per unit sub-unit, top plate first; nets maps each unit
        to its net. With dummy, the dummies too, both plates on that net."""
        if not isinstance(nets, Mapping) or set(nets) != set(self.units):
            raise ValueError(f"nets must map each unit of {', '.join(self.units)} to a net, got {nets!r}")
        size = f"{MODEL} w={self.size:g} l={self.size:g} m=1"
        lines = [f"{prefix}{unit}_{index} {top} {nets[unit]} {size}"
                 for unit in self.units
                 for index in range(self.per_unit)]
        if dummy is not None:
            lines += [f"{prefix}dummy_{index} {dummy} {dummy} {size}" for index in range(len(self.dummies))]
        return lines
