"""Pairs, mirrors and MIM unit arrays: refusals, placement read from the drawn layers, DRC and LVS"""

import itertools
import json
import shutil
import subprocess

import gdstk
import klayout.db as db
import pytest

from north_shuffle.layout import CapUnits, GuardRing, Mirror, Pair
from north_shuffle.layout.capunit import arrange
from north_shuffle.layout.pair import mirror_order
from north_shuffle.layout.shapes import Box, Pin, label, on_grid, place, rect
from tests.regions import region

# A via3 on capm joins the top plate to met4, not met3.
JOINS = [("poly", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
         ("capm", "via3", "met4")]
LAYERS = sorted({layer for join in JOINS for layer in join})


def nm(value):
    return round(value * 1000)


def um(value):
    return value / 1000


def escaped(words):
    return words.replace(".", r"\.").replace("(", r"\(").replace(")", r"\)")


def flat(part):
    return part.cell.copy(part.cell.name + "_flat").flatten()


class Nets:
    """The drawn conductors of a cell, for finding which pins a shape reaches."""

    def __init__(self, part):
        cell = flat(part)
        self.layers = {layer: region(cell, layer) for layer in LAYERS + ["diff"]}
        self.pins = part.pins

    def reached(self, layer, seed):
        """The pin names that the piece of layer under seed reaches through the cuts."""
        found = {name: db.Region() for name in LAYERS}
        found[layer] = self.layers[layer].overlapping(seed)
        size = -1
        while size != sum(piece.count() for piece in found.values()):
            size = sum(piece.count() for piece in found.values())
            for lower, cut, upper in JOINS:
                found[upper] += self.layers[upper].overlapping(self.layers[cut].overlapping(found[lower]))
                found[lower] += self.layers[lower].overlapping(self.layers[cut].overlapping(found[upper]))
                found[upper], found[lower] = found[upper].merged(), found[lower].merged()
        return {name for name, pin in self.pins.items()
                if not (found[pin.layer] & db.Region(db.Box(nm(pin.box.x0), nm(pin.box.y0), nm(pin.box.x1),
                                                            nm(pin.box.y1)))).is_empty()}

    def gates(self):
        """(centre x in um, pins reached) of every gate, left to right."""
        gates = (self.layers["poly"] & self.layers["diff"]).merged()
        found = []
        for gate in gates.each():
            box = gate.bbox()
            found.append((um((box.left + box.right) / 2), self.reached("poly", db.Region(gate))))
        return sorted(found, key=lambda item: item[0])

    def strips(self):
        """(centre x in um, pins reached) of every source or drain strip, left to right."""
        found = []
        for strip in self.layers["li"].overlapping(self.layers["diff"]).each():
            box = strip.bbox()
            found.append((um((box.left + box.right) / 2), self.reached("li", db.Region(strip))))
        return sorted(found, key=lambda item: item[0])

    def centre(self):
        box = self.layers["diff"].bbox()
        return um((box.left + box.right) / 2)


def one(pins):
    assert len(pins) == 1, pins
    return next(iter(pins))


def devices(nets, gate_pins, drains):
    """Each gate's device, by the drain strip beside it: drains maps a drain pin to a device."""
    strips = nets.strips()
    found = []
    for x, pins in nets.gates():
        left = max((strip for strip in strips if strip[0] < x), key=lambda strip: strip[0])
        right = min((strip for strip in strips if strip[0] > x), key=lambda strip: strip[0])
        if one(pins) == "DUMMY":
            found.append((x, "DUMMY"))
            continue
        assert one(pins) in gate_pins
        beside = [drains[one(strip[1])] for strip in (left, right) if one(strip[1]) in drains]
        assert len(beside) == 1, (x, left, right)
        found.append((x, beside[0]))
    return found


def centroid(found, device):
    xs = [x for x, name in found if name == device]
    return sum(xs) / len(xs)


def assert_on_grid(cell):
    for polygon in cell.get_polygons():
        for x, y in polygon.points:
            assert on_grid(x) and on_grid(y), (polygon.layer, x, y)


# refusals

@pytest.mark.parametrize("arguments, options, words", [
    (("nfet_01v8_lvt", 2, 0.5, 3), {}, "fingers = 3 per device must be even"),
    (("nfet_01v8_lvt", 2, 0.5, 1), {}, "fingers = 1 per device must be even"),
    (("nfet_01v8_lvt", 2, 0.5, 0), {}, "fingers = 0 is below 1"),
    (("nfet_01v8_lvt", 2, 0.5, 2.0), {}, "fingers must be a whole number, got 2.0"),
    (("pfet_01v8_lvt", 1, 0.3, 2), {}, "l = 0.3 um is under the minimum of 0.35 um (poly.1b)"),
    (("pfet_01v8_lvt", 1, 0.15, 2), {}, "l = 0.15 um is under the minimum of 0.35 um (poly.1b)"),
    (("nfet_01v8_lvt", 0.41, 0.15, 2), {}, "w = 0.41 um is under the minimum of 0.42 um (difftap.2)"),
    (("nfet_01v8_lvt", 1, 0.152, 2), {}, "l = 0.152 um is off the 0.005 um grid"),
    (("nfet_01v8_lvt", None, 0.15, 2), {}, "w must be a size in um, got None"),
    (("nokit", 1, 0.15, 2), {}, "unknown device kind 'nokit' for a pair or mirror; known: nfet_01v8_lvt, pfet_01v8_lvt"),
    (("pfet_01v8", 1, 0.35, 2), {}, "unknown device kind 'pfet_01v8'"),
    (("nfet_01v8_lvt", 1, 0.15, 2), {"dummies": None}, "dummies must be True or False, got None"),
    (("nfet_01v8_lvt", 1, 0.15, 2), {"name": ""}, "a cell name must be a non-empty string"),
])
def test_pair_refuses(arguments, options, words):
    with pytest.raises(ValueError, match=escaped(words)):
        Pair(*arguments, **options)


@pytest.mark.parametrize("arguments, words", [
    (("pfet_01v8_lvt", 1, 0.3, 2, 2), "l = 0.3 um is under the minimum of 0.35 um (poly.1b)"),
    (("nfet_01v8_lvt", 1, 0.5, 1, 2), "a mirror of ratio 1:2 can't put both centroids on the array's centre"),
    (("nfet_01v8_lvt", 1, 0.5, 1, 1), "a mirror of ratio 1:1 can't put both centroids on the array's centre"),
    (("nfet_01v8_lvt", 1, 0.5, 3, 3), "a mirror of ratio 3:3 can't"),
    (("nfet_01v8_lvt", 1, 0.5, 1, 4), "a mirror of ratio 1:4 can't"),
    (("nfet_01v8_lvt", 1, 0.5, 0, 2), "m = 0 is below 1"),
    (("nfet_01v8_lvt", 1, 0.5, 2, None), "n must be a whole number, got None"),
    (("nokit", 1, 0.5, 2, 2), "unknown device kind 'nokit'"),
    (("nfet_01v8_lvt", 0.3, 0.5, 2, 2), "w = 0.3 um is under the minimum of 0.42 um (difftap.2)"),
])
def test_mirror_refuses(arguments, words):
    with pytest.raises(ValueError, match=escaped(words)):
        Mirror(*arguments)


@pytest.mark.parametrize("arguments, words", [
    (({"A": 0, "B": 3},), "the count of group A = 0 is below 1"),
    (({"A": 13, "B": -1},), "the count of group B = -1 is below 1"),
    (({"A": 2.5},), "the count of group A must be a whole number, got 2.5"),
    (({},), "groups must be a non-empty mapping of group name to unit count, got {}"),
    (([("A", 3)],), "groups must be a non-empty mapping"),
    ((None,), "groups must be a non-empty mapping"),
    (({"A": 13, "B": 3}, 0), "size = 0 um must be positive"),
    (({"A": 13, "B": 3}, -2), "size = -2 um must be positive"),
    (({"A": 13, "B": 3}, 2.0025), "size = 2.0025 um is off the 0.005 um grid"),
    (({"A": 13, "B": 3}, 0.9), "size = 0.9 um is under the minimum of 1 um (capm.1)"),
    (({"A": 13, "B": 3}, "2"), "size must be a size in um, got '2'"),
    (({"T": 3},), "a group can't be named T"),
    (({"A B": 3},), "a group name must be a non-empty string without spaces, got 'A B'"),
    (({"A": 1, "B": 1, "C": 1, "D": 1}, 1), "4 groups need units of at least 1.31 um for their tracks"),
])
def test_capunits_refuse(arguments, words):
    with pytest.raises(ValueError, match=escaped(words)):
        CapUnits(*arguments)


def test_capunits_spice_refuses_missing_nets():
    units = CapUnits({"A": 2, "B": 2})
    with pytest.raises(ValueError, match="nets must map each group of A, B to a net"):
        units.spice("XC", "T", {"A": "N1"})


# placement, read from the drawn layers

@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nfet_01v8_lvt", 2, 0.5, 4), ("nfet_01v8_lvt", 1, 0.15, 2), ("pfet_01v8_lvt", 1, 0.35, 2),
    ("nfet_01v8_lvt", 0.42, 0.15, 8), ("pfet_01v8_lvt", 3, 1, 6), ("pfet_01v8_lvt", 0.5, 0.355, 4),
])
def test_pair_order_and_centroids_from_the_gates(kind, w, l, fingers):
    pair = Pair(kind, w, l, fingers)
    nets = Nets(pair)
    gates = nets.gates()
    names = [one(pins) for _, pins in gates]
    assert names == ["DUMMY"] + ["GA", "GB", "GB", "GA"] * (fingers // 2) + ["DUMMY"]
    strips = [one(pins) for _, pins in nets.strips()]
    assert strips == ["DUMMY"] + ["DA", "S", "DB", "S"] * (fingers // 2) + ["DA", "DUMMY"]
    found = [(x, name[1]) for x, name in zip([x for x, _ in gates], names)]
    assert centroid(found, "A") == pytest.approx(nets.centre(), abs=1e-4)
    assert centroid(found, "B") == pytest.approx(nets.centre(), abs=1e-4)
    gate_area = (nets.layers["poly"] & nets.layers["diff"]).area() / 1e6
    assert gate_area == pytest.approx(w * l * (2 * fingers + 2))
    assert pair.order == ("DUMMY",) + ("A", "B", "B", "A") * (fingers // 2) + ("DUMMY",)
    assert_on_grid(pair.cell)


def test_pair_without_dummies():
    pair = Pair("nfet_01v8_lvt", 1, 0.15, 2, dummies=False)
    nets = Nets(pair)
    assert [one(pins) for _, pins in nets.gates()] == ["GA", "GB", "GB", "GA"]
    assert [one(pins) for _, pins in nets.strips()] == ["DA", "S", "DB", "S", "DA"]
    assert "DUMMY" not in pair.pins
    assert len(pair.spice("XM", "DA", "GA", "DB", "GB", "S", "VSS", "VSS")) == 2


def test_pair_rails_apart_and_in_order():
    pair = Pair("nfet_01v8_lvt", 2, 0.5, 4)
    pins = pair.pins
    assert {name: pin.layer for name, pin in pins.items()} == {
        "DA": "met2", "GA": "met1", "GB": "met1", "S": "met1", "DB": "met2", "DUMMY": "met1"}
    order = ["DA", "GA", "GB", "S", "DB", "DUMMY"]
    for upper, lower in zip(order, order[1:]):
        assert pins[upper].box.y0 > pins[lower].box.y1, (upper, lower)
    assert pins["GB"].box.y1 < pins["GA"].box.y0 and pins["GB"].box.y0 > pair.w
    assert pins["S"].box.y1 < 0
    for pin in pins.values():
        assert pair.bbox.contains(pin.box)


def test_pair_spice_lines():
    pair = Pair("nfet_01v8_lvt", 2, 0.5, 4)
    model = "sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5"
    assert pair.spice("XIN", "OUTN", "INP", "OUTP", "INN", "TAIL", "VSS", "VSS") == [
        f"XINA OUTN INP TAIL VSS {model} m=4", f"XINB OUTP INN TAIL VSS {model} m=4",
        f"XINDL OUTN VSS VSS VSS {model} m=1", f"XINDR OUTN VSS VSS VSS {model} m=1"]


@pytest.mark.parametrize("kind, w, l, m, n", [
    ("nfet_01v8_lvt", 1, 0.5, 2, 2), ("nfet_01v8_lvt", 2, 0.5, 2, 4), ("nfet_01v8_lvt", 1, 0.5, 2, 6),
    ("pfet_01v8_lvt", 1, 0.35, 4, 4), ("pfet_01v8_lvt", 1, 0.5, 4, 8), ("nfet_01v8_lvt", 1, 0.5, 3, 8),
    ("nfet_01v8_lvt", 1, 0.5, 5, 8), ("nfet_01v8_lvt", 1, 0.5, 6, 2),
])
def test_mirror_centroids_from_the_gates(kind, w, l, m, n):
    mirror = Mirror(kind, w, l, m, n)
    nets = Nets(mirror)
    assert all(one(pins) in {"G", "DUMMY"} for _, pins in nets.gates())
    found = devices(nets, {"G"}, {"DR": "R", "DO": "O"})
    names = [name for _, name in found]
    assert names[0] == names[-1] == "DUMMY"
    assert names.count("R") == m and names.count("O") == n
    assert centroid(found, "R") == pytest.approx(nets.centre(), abs=1e-4)
    assert centroid(found, "O") == pytest.approx(nets.centre(), abs=1e-4)
    assert tuple(names) == mirror.order
    assert_on_grid(mirror.cell)


def test_mirror_order_matches_a_search_of_every_order():
    for m, n in itertools.product(range(1, 9), repeat=2):
        total = m + n
        units = [[0]] + [[i, i + 1] for i in range(1, total - 1, 2)] + ([[total - 1]] if total % 2 == 0 else [])
        balanced = any(
            sum(len(unit) for unit in chosen) == m and sum(2 * i - (total - 1) for unit in chosen for i in unit) == 0
            for size in range(len(units) + 1) for chosen in itertools.combinations(units, size))
        order = mirror_order(m, n)
        assert (order is not None) == balanced, (m, n)
        if m % 2 == 0 and n % 2 == 0:
            assert order is not None, (m, n)
        if m % 2 and n % 2:
            assert order is None, (m, n)
        if order:
            for device in "RO":
                assert sum(2 * i - (total - 1) for i, name in enumerate(order) if name == device) == 0


def test_mirror_spice_lines():
    mirror = Mirror("pfet_01v8_lvt", 1, 0.35, 2, 4)
    model = "sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35"
    assert mirror.spice("XP", "BIAS", "OUT", "BIAS", "VDD", "VDD", "VDD") == [
        f"XPR BIAS BIAS VDD VDD {model} m=2", f"XPO OUT BIAS VDD VDD {model} m=4",
        f"XPDL BIAS VDD VDD VDD {model} m=1", f"XPDR BIAS VDD VDD VDD {model} m=1"]


def test_mirror_with_a_source_at_one_end():
    mirror = Mirror("nfet_01v8_lvt", 1, 0.5, 3, 8)
    assert mirror.strips[-2] == "S"
    lines = mirror.spice("XM", "DR", "DO", "G", "S", "VSS", "VSS")
    assert lines[-1].startswith("XMDR S VSS VSS VSS ")


def capunit_groups(units):
    """{group: [(x, y) of each capm centre]} read from the drawn plates, tracks and rails."""
    nets = Nets(units)
    found = {}
    for capm in nets.layers["capm"].each():
        plate = nets.layers["met3"].overlapping(db.Region(capm))
        groups = nets.reached("met3", plate) - {"T"}
        top = nets.reached("capm", db.Region(capm))
        assert top == {"T"}
        box = capm.bbox()
        found.setdefault(one(groups), []).append((um((box.left + box.right) / 2), um((box.bottom + box.top) / 2)))
    return found


@pytest.mark.parametrize("groups", [{"A": 13, "B": 3}, {"A": 11, "B": 5}, {"A": 9, "B": 7}])
def test_capunits_groups_from_the_drawn_plates(groups):
    units = CapUnits(groups, 2.0)
    found = capunit_groups(units)
    assert {group: len(places) for group, places in found.items()} == groups
    xs = sorted({round(x, 4) for places in found.values() for x, _ in places})
    ys = sorted({round(y, 4) for places in found.values() for _, y in places})
    grid = {group: [(xs.index(round(x, 4)), ys.index(round(y, 4))) for x, y in places] for group, places in found.items()}
    middle = ((len(xs) - 1) / 2, (len(ys) - 1) / 2)

    # each centroid within a quarter pitch of the middle, and no two of the smaller group side by side
    for places in grid.values():
        assert abs(sum(x for x, _ in places) / len(places) - middle[0]) <= 0.25
        assert abs(sum(y for _, y in places) / len(places) - middle[1]) <= 0.25
    for a, b in itertools.combinations(grid["B"], 2):
        assert abs(a[0] - b[0]) + abs(a[1] - b[1]) > 1, (a, b)

    # each capm is the unit's size
    for capm in Nets(units).layers["capm"].each():
        assert (um(capm.bbox().width()), um(capm.bbox().height())) == (pytest.approx(2.0), pytest.approx(2.0))
    assert_on_grid(flat(units))


def test_capunits_spice_lines():
    units = CapUnits({"A": 3, "B": 1}, 1.5)
    model = "sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1"
    assert units.spice("XC", "TOP", {"A": "BOTA", "B": "BOTB"}) == [
        f"XC0 TOP BOTA {model}", f"XC1 TOP BOTA {model}", f"XC2 TOP BOTA {model}", f"XC3 TOP BOTB {model}"]
    assert (units.pins["T"].layer, units.pins["A"].layer, units.pins["B"].layer) == ("met4", "met1", "met1")


@pytest.mark.parametrize("counts, rows, columns", [
    ({"A": 13, "B": 3}, 4, 4), ({"A": 4, "B": 4}, 3, 3), ({"A": 5, "B": 3}, 3, 3), ({"A": 7, "B": 2, "C": 1}, 3, 4),
    ({"A": 20, "B": 12}, 6, 6), ({"A": 1}, 1, 1), ({"A": 2, "B": 3}, 2, 3),
])
def test_arrange_places_every_unit_once(counts, rows, columns):
    found = arrange(counts, rows, columns)
    assert all(0 <= row < rows and 0 <= column < columns for row, column in found)
    assert {group: list(found.values()).count(group) for group in counts} == counts

    # a group of whole mirrored pairs sits on the centre
    for group, count in counts.items():
        places = [place for place, name in found.items() if name == group]
        if all((rows - 1 - row, columns - 1 - column) in places for row, column in places):
            assert sum(row for row, _ in places) / count == pytest.approx((rows - 1) / 2)
            assert sum(column for _, column in places) / count == pytest.approx((columns - 1) / 2)


# DRC and LVS by signoff, on test cells in guard rings

def model(kind):
    return f"sky130_fd_pr__{kind}"


def devices_line(name, drain, gate, source, body, kind, w, l, m):
    return f"{name} {drain} {gate} {source} {body} {model(kind)} w={w:g} l={l:g} m={m}"


def ringed(name, part, kind, rail, ports, join_gates=False):
    """part in a guard ring tied to rail, DUMMY tied to the ring, ports labelled."""
    top = gdstk.Cell(name)
    placed = place(top, part, 0, 0)
    ring = GuardRing(part.bbox, kind, name=f"{name}_ring")
    tied = place(top, ring, 0, 0)
    label(top, rail, tied.pins["B"])
    if "DUMMY" in placed.pins:
        dummy = placed.pins["DUMMY"].box
        rect(top, "met1", Box(dummy.x0 + 1, ring.sides["bottom"].y0, dummy.x0 + 1.5, dummy.y1))
    if join_gates:
        upper, lower = placed.pins["GA"].box, placed.pins["GB"].box
        joined = rect(top, "met1", Box(upper.x1 - 0.3, lower.y0, upper.x1, upper.y1))
        label(top, "G", Pin("met1", joined))
    for pin in ports:
        label(top, pin, placed.pins[pin])
    return top


def pair_cell(name, kind, w, l, fingers, join_gates=False):
    rail, ring = ("VSS", "ptap") if kind.startswith("n") else ("VDD", "ntap")
    part = Pair(kind, w, l, fingers)
    gates = ("G", "G") if join_gates else ("GA", "GB")
    ports = ["DA", "DB", *dict.fromkeys(gates), "S"]
    lines = [devices_line("XA", "DA", gates[0], "S", rail, kind, w, l, fingers),
             devices_line("XB", "DB", gates[1], "S", rail, kind, w, l, fingers),
             devices_line("XD1", "DA", rail, rail, rail, kind, w, l, 1),
             devices_line("XD2", "DA", rail, rail, rail, kind, w, l, 1)]
    labelled = ["DA", "DB", "S"] + ([] if join_gates else ["GA", "GB"])
    return ringed(name, part, ring, rail, labelled, join_gates), ports + [rail], lines


def bare_pair_cell(name):
    part = Pair("nfet_01v8_lvt", 1, 0.15, 2, dummies=False)
    lines = [devices_line("XA", "DA", "GA", "S", "VSS", "nfet_01v8_lvt", 1, 0.15, 2),
             devices_line("XB", "DB", "GB", "S", "VSS", "nfet_01v8_lvt", 1, 0.15, 2)]
    return ringed(name, part, "ptap", "VSS", ["DA", "DB", "GA", "GB", "S"]), ["DA", "DB", "GA", "GB", "S", "VSS"], lines


def mirror_cell(name, kind, w, l, m, n, dummy_drains):
    rail, ring = ("VSS", "ptap") if kind.startswith("n") else ("VDD", "ntap")
    part = Mirror(kind, w, l, m, n)
    lines = [devices_line("XR", "DR", "G", "S", rail, kind, w, l, m),
             devices_line("XO", "DO", "G", "S", rail, kind, w, l, n),
             devices_line("XD1", dummy_drains[0], rail, rail, rail, kind, w, l, 1),
             devices_line("XD2", dummy_drains[1], rail, rail, rail, kind, w, l, 1)]
    ports = ["DR", "DO", "G", "S"]
    return ringed(name, part, ring, rail, ports), ports + [rail], lines


def caps_cell(name, groups, size=2.0):
    units = CapUnits(groups, size, name=f"{name}_array")
    top = gdstk.Cell(name)
    placed = place(top, units, 0, 0)
    ring = place(top, GuardRing(units.bbox, name=f"{name}_ring"), 0, 0)
    label(top, "VSS", ring.pins["B"])
    for pin in ("T", *groups):
        label(top, pin, placed.pins[pin])
    lines = [f"XC{group}{index} T {group} sky130_fd_pr__cap_mim_m3_1 w={size:g} l={size:g} m=1"
             for group, count in groups.items() for index in range(count)]
    return top, ["T", *groups, "VSS"], lines


CELLS = {
    "pair_input": lambda name: pair_cell(name, "nfet_01v8_lvt", 2, 0.5, 4),
    "pair_cross": lambda name: pair_cell(name, "nfet_01v8_lvt", 1, 0.15, 2),
    "pair_reset": lambda name: pair_cell(name, "nfet_01v8_lvt", 1, 0.15, 2, join_gates=True),
    "pair_load": lambda name: pair_cell(name, "pfet_01v8_lvt", 1, 0.35, 2),
    "pair_bare": bare_pair_cell,
    "mirror_tail": lambda name: mirror_cell(name, "nfet_01v8_lvt", 2, 0.5, 2, 4, ("DR", "DR")),
    "mirror_load": lambda name: mirror_cell(name, "pfet_01v8_lvt", 1, 0.35, 2, 2, ("DR", "DR")),
    "mirror_odd": lambda name: mirror_cell(name, "nfet_01v8_lvt", 1, 0.5, 3, 8, ("DR", "S")),
    "mirror_outside": lambda name: mirror_cell(name, "pfet_01v8_lvt", 2, 0.5, 8, 3, ("DO", "S")),
    "caps_a13_b3": lambda name: caps_cell(name, {"A": 13, "B": 3}),
    "caps_a11_b5": lambda name: caps_cell(name, {"A": 11, "B": 5}),
    "caps_a9_b7": lambda name: caps_cell(name, {"A": 9, "B": 7}),
    "caps_three": lambda name: caps_cell(name, {"A": 7, "B": 2, "C": 1}, 1.005),
}


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    """signoff's DRC and LVS of every test cell, run once: {check: {cell: (status, text)}}."""
    assert shutil.which("signoff"), "signoff is not on PATH: DRC and LVS can't run"
    folder = tmp_path_factory.mktemp("pairs")
    config = ['kind = "analog"', 'kit = "sky130"', "[library]",
              "cells = [" + ", ".join(f'"{name}"' for name in CELLS) + "]",
              'layout = "{cell}.gds"', 'schematic = "{cell}.spice"']
    for name, make in CELLS.items():
        cell, ports, lines = make(name)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(folder / f"{name}.gds")
        (folder / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n")
        config += ["[[cell]]", f'name = "{name}"', f'ports = "{" ".join(ports)}"']
    (folder / "pairs.toml").write_text("\n".join(config) + "\n")

    # one run a check, as signoff leaves DRC out of a run whose LVS failed
    found = {}
    for check in ("lvs", "drc"):
        result = subprocess.run(["signoff", "run", "pairs.toml", "--only", check], cwd=folder, capture_output=True,
                                text=True, timeout=900)
        report = folder / "build" / "signoff" / "pairs" / "report.json"
        assert report.exists(), result.stdout + result.stderr
        checks = json.loads(report.read_text())["checks"]
        assert check in checks, f"signoff ran no {check}:\n{result.stdout}{result.stderr}"
        found[check] = {item["name"]: (item["status"], item["text"]) for item in checks[check]["items"]}
    return found


def items(found, name):
    """The items of one cell: its own and those named cell/rule or cell/part."""
    mine = {item: value for item, value in found.items() if item == name or item.startswith(name + "/")}
    assert mine, f"signoff reported nothing on {name}"
    return mine


@pytest.mark.parametrize("name", list(CELLS))
def test_drc_clean(signed, name):
    assert items(signed["drc"], name) == {name: ("pass", "no violation")}


@pytest.mark.parametrize("name", list(CELLS))
def test_lvs_matches(signed, name):
    found = items(signed["lvs"], name)
    assert all(status == "pass" for status, _ in found.values()), found
    assert set(found) == {name, f"{name}/port_order"}
