"""Arrays of MIM units whose bottom plates form interleaved groups"""

import math
from collections.abc import Mapping

import gdstk

from . import rules
from .guard import check_name
from .mim import MODEL, Mim
from .mos import RAIL, check_count, check_size, spelled
from .shapes import Box, Pin, bounds, down, place, rect, snap, up

# met4 of the straps that join the top plates, and of the rail T
STRAP = 0.5
# how far a unit's via2 tab reaches below its capm, and the tracks under the array
TAB = rules.CAPM_TO_VIA2 + rules.VIA2 + rules.M3_ENCLOSE_VIA2
TAB_WIDTH = rules.VIA2 + 2 * rules.M3_ENCLOSE_VIA2
TRACK = rules.VIA2 + 2 * rules.M2_ENCLOSE_VIA2
TRACK_PITCH = TRACK + rules.M2_SPACE


def check_groups(groups):
    """groups as {name: count of units}, names fit for labels and distinct from T."""
    if not isinstance(groups, Mapping) or not groups:
        raise ValueError(f"groups must be a non-empty mapping of group name to unit count, got {groups!r}")
    checked = {}
    for name, count in groups.items():
        if not isinstance(name, str) or not name or any(character.isspace() for character in name):
            raise ValueError(f"a group name must be a non-empty string without spaces, got {name!r}")
        if name == "T":
            raise ValueError("a group can't be named T: T is the top plates' pin")
        checked[name] = check_count(f"the count of group {name}", count)
    return checked


def arrange(counts, rows, columns):
    """{(row, column): group} for the counts of each group on a rows x columns grid.

    Places are taken in pairs mirrored through the grid's centre, so that a group made of
    whole pairs has its centroid on the centre. Spare places take the outermost pairs. A
    group with an odd count gets the centre place, where the grid has one, or half of a
    split pair nearest the centre. The other pairs, from the centre outwards, are dealt
    out in proportion to each group's remaining count, so every group spreads from the
    middle to the edge, each to the pair of its ring with the fewest of its own group
    around it.
    """
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    places = [(row, column) for row in range(rows) for column in range(columns)]

    def mirrored(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    def distance(place):
        rise, run = place[0] - centre[0], place[1] - centre[1]
        return rise ** 2 + run ** 2, math.atan2(rise, run)

    pairs = sorted({tuple(sorted((place, mirrored(place)))) for place in places if place != mirrored(place)},
                   key=lambda pair: distance(pair[0]))
    middle = [place for place in places if place == mirrored(place)]
    spare = rows * columns - sum(counts.values())
    found = {}

    # odd counts: the centre first, spare places split at the edge, groups split from the middle out
    odd = [name for name in sorted(counts, key=lambda name: -counts[name]) if counts[name] % 2]
    if spare % 2:
        odd.append(None)
    if middle:
        found[middle[0]] = odd.pop(0)
    if None in odd:
        odd.remove(None)
        first, second = pairs.pop()
        found[first], found[second] = odd.pop(), None
    while odd:
        first, second = pairs.pop(0)
        found[first], found[second] = odd.pop(0), odd.pop(0)

    # spare pairs at the edge
    for _ in range((spare - sum(1 for value in found.values() if value is None)) // 2):
        first, second = pairs.pop()
        found[first] = found[second] = None

    # whole pairs dealt out in proportion, each from the innermost ring left, away from its own group
    left = {name: (counts[name] - sum(1 for value in found.values() if value == name)) // 2 for name in counts}
    total = sum(left.values())
    dealt = dict.fromkeys(counts, 0)

    def crowding(pair, name):
        return sum(2 if abs(row - other[0]) + abs(column - other[1]) == 1 else 1
                   for row, column in pair for other, value in found.items()
                   if value == name and max(abs(row - other[0]), abs(column - other[1])) == 1)

    for index in range(total):
        name = max((name for name in counts if dealt[name] < left[name]),
                   key=lambda name: left[name] * (index + 1) / total - dealt[name])
        ring = [pair for pair in pairs if abs(distance(pair[0])[0] - distance(pairs[0][0])[0]) < 1e-9]
        pair = min(ring, key=lambda pair: crowding(pair, name))
        pairs.remove(pair)
        dealt[name] += 1
        found[pair[0]] = found[pair[1]] = name
    return {place: name for place, name in found.items() if name is not None}


class CapUnits:
    """size x size um cap_mim_m3_1 units in a compact grid, in groups of given counts.

    groups maps a group name to its count of units, in order. Each unit has its own
    bottom plate, 1.2 um (capm.2b) from its neighbours', so that groups can interleave
    freely. A unit's plate has a tab below it with a via2 onto its group's met2 track,
    which runs down its column under the array; the tracks meet one met1 rail per group
    below the array, the first group's nearest. The top plates join on met4 straps
    through every row and column, which meet the met4 rail T above the array.

    Pins: T on met4, and one per group name on met1. units lists (group, capm box) and
    spice() gives one line per unit.
    """

    def __init__(self, groups, size=2.0, name=None):
        self.groups = check_groups(groups)
        self.size = check_size("size", size, rules.CAPM_WIDTH)
        count = sum(self.groups.values())
        tracks = len(self.groups)
        plate = self.size + 2 * rules.M3_ENCLOSE_CAPM
        if (tracks - 1) * TRACK_PITCH + TAB_WIDTH > plate + 1e-9:
            least = (tracks - 1) * TRACK_PITCH + TAB_WIDTH - 2 * rules.M3_ENCLOSE_CAPM
            raise ValueError(f"{tracks} groups need units of at least {up(least):g} um for their tracks "
                             f"under each column, got size = {self.size:g} um")
        if name is None:
            counts = "_".join(f"{group}{number}" for group, number in self.groups.items())
            name = f"capunits_{counts}_s{spelled(self.size)}"
        self.cell = gdstk.Cell(check_name(name))
        self.unit = Mim(self.size, self.size, name=f"{name}_unit")
        self.columns = math.ceil(math.sqrt(count))
        self.rows = math.ceil(count / self.columns)
        self.places = arrange(self.groups, self.rows, self.columns)
        self.pins = {}
        self._draw()
        self.bbox = bounds(self.cell)

    def _draw(self):
        cell, size = self.cell, self.size

        # units: plates 1.2 um (capm.2b) apart across, and tabs 1.34 um (capm.11) from the capm below
        pitch_x = up(size + 2 * rules.M3_ENCLOSE_CAPM + rules.BOTTOM_PLATE_SPACE)
        pitch_y = up(size + TAB + rules.CAPM_TO_M3)
        offsets = {name: snap((index - (len(self.groups) - 1) / 2) * TRACK_PITCH)
                   for index, name in enumerate(self.groups)}
        self.units = []
        highest = {}
        for (row, column), group in sorted(self.places.items()):
            x, y = column * pitch_x, row * pitch_y
            place(cell, self.unit, x, y)
            self.units.append((group, Box(x, y, x + size, y + size)))
            middle = down(x + size / 2) + offsets[group]
            tab = rect(cell, "met3", Box(middle - TAB_WIDTH / 2, y - TAB, middle + TAB_WIDTH / 2, y))
            via = rect(cell, "via2", Box(middle - rules.VIA2 / 2, tab.y0 + rules.M3_ENCLOSE_VIA2,
                                         middle + rules.VIA2 / 2, tab.y0 + rules.M3_ENCLOSE_VIA2 + rules.VIA2))
            highest[(column, group)] = max(highest.get((column, group), via.y1), via.y1)

        # group rails below, as wide as the plates, each group's tracks down to its own
        first_top = -TAB - RAIL
        right = (self.columns - 1) * pitch_x + size
        for index, group in enumerate(self.groups):
            top = first_top - index * (RAIL + rules.M1_SPACE)
            bus = rect(cell, "met1", Box(-rules.M3_ENCLOSE_CAPM, top - RAIL, right + rules.M3_ENCLOSE_CAPM, top))
            self.pins[group] = Pin("met1", bus)
            for (column, name), reach in highest.items():
                if name != group:
                    continue
                middle = down(column * pitch_x + size / 2) + offsets[group]
                via = rect(cell, "via", Box(middle - rules.VIA / 2, bus.y0 + (RAIL - rules.VIA) / 2,
                                            middle + rules.VIA / 2, bus.y0 + (RAIL + rules.VIA) / 2))
                rect(cell, "met2", Box(middle - TRACK / 2, via.y0 - rules.M2_ENCLOSE_VIA_END, middle + TRACK / 2,
                                       reach + rules.M2_ENCLOSE_VIA2_END))

        # top plates: straps through rows and columns up to T
        half = STRAP / 2
        top_edge = (self.rows - 1) * pitch_y + size
        rail = rect(cell, "met4", Box(0, top_edge + rules.M4_SPACE, right, top_edge + rules.M4_SPACE + STRAP))
        for row in range(self.rows):
            middle = down(row * pitch_y + size / 2)
            rect(cell, "met4", Box(0, middle - half, right, middle + half))
        for column in range(self.columns):
            middle = down(column * pitch_x + size / 2)
            rect(cell, "met4", Box(middle - half, down(size / 2) - half, middle + half, rail.y1))
        self.pins["T"] = Pin("met4", rail)

    def spice(self, prefix, top, nets):
        """One SPICE line of the kit's subcircuit per unit, top plate first; nets maps each group to its net."""
        if not isinstance(nets, Mapping) or set(nets) != set(self.groups):
            raise ValueError(f"nets must map each group of {', '.join(self.groups)} to a net, got {nets!r}")
        size = f"{MODEL} w={self.size:g} l={self.size:g} m=1"
        bottoms = [nets[group] for group, count in self.groups.items() for _ in range(count)]
        return [f"{prefix}{index} {top} {bottom} {size}" for index, bottom in enumerate(bottoms)]
