"""Common-centroid MIM arrays: refusals, placement and the drawn capdac array"""

import re

import pytest

from cells import capdac
from north_shuffle.layout import rules
from north_shuffle.layout.centroid import DUMMY, MARGIN, STRAP, TOP, CentroidArray, arrange, check_placement, grid
from tests.regions import region
from tests.test_layout_primitives import as_region, assert_on_grid
from tests.test_pair_primitives import Nets, flat, nm

UNITS = ("C1", "C2", "C3", "C4")
SIZE = 9.19
PER_UNIT = capdac.PER_UNIT
LAYERS = ("met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")


def joined(boxes):
    """One region of the boxes, in nm."""
    found = as_region(boxes[0])
    for box in boxes[1:]:
        found += as_region(box)
    return found.merged()


def mean(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


# refusals

@pytest.mark.parametrize("arguments, options, words", [
    ((("C1", "C2"), 2, SIZE), {"placement": [["C1", "C1"], ["C2", "C2"]]},
     "placement is not common-centroid: C2 has its centroid at row 0, column 0.5, the grid's centre is at row 0.5"),
    ((UNITS, 3, SIZE), {}, "4 units of 3 sub-units cannot be common-centroid: an odd count needs the centre place"),
    ((("C1", "C2"), 1, SIZE), {}, "2 units of 1 sub-units cannot be common-centroid"),
    ((UNITS, 2, 1.995), {}, re.escape("size = 1.995 um is outside the 2 to 30 um sides of the kit's "
                                    "sky130_fd_pr__cap_mim_m3_1 device")),
    ((UNITS, 2, 30.005), {}, re.escape("size = 30.005 um is outside the 2 to 30 um sides of the kit's "
                                     "sky130_fd_pr__cap_mim_m3_1 device")),
    ((UNITS, 2, 0), {}, "size = 0 um must be positive"),
    ((UNITS, 2, -9.19), {}, "size = -9.19 um must be positive"),
    ((UNITS, 2, 9.193), {}, "size = 9.193 um is off the 0.005 um grid"),
    ((UNITS, 2, "9.19"), {}, "size must be a size in um, got '9.19'"),
    ((UNITS, 2, None), {}, "size must be a size in um, got None"),
    ((UNITS, 2, True), {}, "size must be a size in um, got True"),
    ((UNITS, 0, SIZE), {}, "the sub-units per unit = 0 is below 1"),
    ((UNITS, 2.0, SIZE), {}, "the sub-units per unit must be a whole number, got 2.0"),
    (((), 2, SIZE), {}, re.escape("units must be a non-empty sequence of unit names, got ()")),
    (("C1", 2, SIZE), {}, "units must be a non-empty sequence of unit names, got 'C1'"),
    ((("C1", "C2", "C1"), 2, SIZE), {}, re.escape("unit names must be distinct, got ['C1', 'C2', 'C1']")),
    ((("C1", "top"), 2, SIZE), {}, "a unit can't be named top: top is a pin of the array"),
    ((("dummy", "C2"), 2, SIZE), {}, "a unit can't be named dummy: dummy is a pin of the array"),
    ((("C1", "C 2"), 2, SIZE), {}, "a unit name must be a non-empty string without spaces, got 'C 2'"),
    ((("C1", "C2"), 2, SIZE), {"placement": [["C1", "C3"], ["C2", "C1"]]},
     re.escape("placement names ['C3'], which are not units (C1, C2)")),
    ((("C1", "C2"), 2, SIZE), {"placement": [["C1", "C2"], ["C2", "C2"]]}, "placement has 1 sub-units of C1, not 2"),
    ((("C1", "C2"), 2, SIZE), {"placement": [["C1", "C2", "C1"], ["C2", "C1", "C2"]]},
     "placement has 3 sub-units of C1, not 2"),
    ((("C1", "C2"), 2, SIZE), {"placement": [["C1", "C2"], ["C2"], ["C1"]]}, "placement rows must be equally long"),
    ((("C1", "C2"), 2, SIZE), {"placement": []}, "placement must be rows of unit names"),
    ((("C1", "C2"), 2, SIZE), {"placement": ["C1 C2", "C2 C1"]}, "each placement row must be a sequence of unit"),
    ((("C1", "C2"), 2, SIZE), {"placement": [[["C1"], "C2"], ["C2", "C1"]]}, "placement entries must be unit names"),
    ((UNITS, 2, SIZE), {"name": ""}, "a cell name must be a non-empty string"),
])
def test_array_refuses(arguments, options, words):
    with pytest.raises(ValueError, match=words):
        CentroidArray(*arguments, **options)


# placement

@pytest.mark.parametrize("units, per_unit, shape", [
    (UNITS, 2, (2, 4)), (UNITS, 4, (4, 4)), (("C1", "C2", "C3"), 2, (2, 3)), (("C1",), 9, (3, 3)),
    (("C1", "C2"), 8, (4, 4)), (("C1",), 3, (1, 3)),
])
def test_arrange_centres_every_unit(units, per_unit, shape):
    found = arrange(units, per_unit)
    rows, columns = shape
    assert grid(len(units) * per_unit) == shape
    assert set(found) == {(row, column) for row in range(rows) for column in range(columns)}
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for unit in units:
        places = [place for place, name in found.items() if name == unit]
        assert len(places) == per_unit
        assert mean(places) == (pytest.approx(centre[0], abs=1e-9), pytest.approx(centre[1], abs=1e-9))

    # the same places given as rows from the top pass the check
    text = [[found[(row, column)] for column in range(columns)] for row in reversed(range(rows))]
    assert check_placement(text, units, per_unit) == found


def test_explicit_placement_is_kept():
    placement = [["C2", "C1", "C1", "C2"]]
    array = CentroidArray(("C1", "C2"), 2, 2.0, placement=placement)
    assert (array.rows, array.columns) == (1, 4)
    assert array.placement == {(0, 0): "C2", (0, 1): "C1", (0, 2): "C1", (0, 3): "C2"}


# the capdac array

@pytest.fixture(scope="module")
def drawn():
    array = CentroidArray(UNITS, PER_UNIT, SIZE)
    cell = flat(array)
    layers = {layer: region(cell, layer) for layer in LAYERS}
    units = joined([box for _, box in array.sub_units])
    return array, layers, units, joined(array.dummies)


def test_capdac_array_counts(drawn):
    array, layers, _, _ = drawn
    assert (array.rows, array.columns) == (4, 4)
    assert len(array.sub_units) == 16 and len(array.dummies) == 20
    assert layers["capm"].count() == 36
    assert sorted(unit for unit, _ in array.sub_units) == sorted(UNITS * 4)


def test_capm_boxes_are_the_listed_sub_units_and_dummies(drawn):
    array, layers, _, _ = drawn
    found = sorted((capm.bbox().left, capm.bbox().bottom, capm.bbox().right, capm.bbox().top)
                   for capm in layers["capm"].each())
    listed = sorted((nm(box.x0), nm(box.y0), nm(box.x1), nm(box.y1))
                    for box in [box for _, box in array.sub_units] + array.dummies)
    assert found == listed
    assert {(nm(box.width), nm(box.height)) for _, box in array.sub_units} == {(nm(SIZE), nm(SIZE))}


def test_every_unit_is_centred_on_the_core(drawn):
    array, layers, units, _ = drawn
    core = units.bbox().center()
    for unit in UNITS:
        centres = [layers["capm"].interacting(as_region(box)).bbox().center()
                   for name, box in array.sub_units if name == unit]
        assert len(centres) == PER_UNIT
        x, y = mean([(centre.x, centre.y) for centre in centres])
        assert abs(x - core.x) <= 1 and abs(y - core.y) <= 1, unit


def test_tracks_are_equally_long(drawn):
    _, layers, _, _ = drawn
    sizes = {(track.bbox().width(), track.bbox().height()) for track in layers["met2"].each()}
    assert layers["met2"].count() == 4 * 9
    assert len(sizes) == 1


def test_each_sub_unit_drops_one_via2_onto_its_own_track(drawn):
    array, layers, _, _ = drawn
    nets = Nets(array)
    for unit, box in array.sub_units:
        cuts = layers["via2"] & as_region(box.grow(MARGIN))
        assert cuts.count() == 1, (unit, box)
        track = layers["met2"].interacting(cuts)
        assert track.count() == 1
        rail = layers["met1"].interacting(layers["via"] & track)
        assert (rail ^ as_region(array.pins[unit].box)).is_empty(), (unit, box)
        assert nets.reached("met2", track) == {unit}, (unit, box)


def test_no_dummy_floats(drawn):
    array, _, _, _ = drawn
    nets = Nets(array)
    for box in array.dummies:
        assert nets.reached("met3", as_region(box)) == {DUMMY}, box


def test_shield_keeps_off_the_unit_plates(drawn):
    array, layers, units, dummies = drawn
    met3 = layers["met3"]
    shield = met3.interacting(as_region(array.pins[DUMMY].box))
    plates = met3.interacting(units)

    assert shield.count() == 1 and plates.count() == 16
    assert (dummies - shield).is_empty()
    assert (plates & shield).is_empty()
    assert shield.separation_check(plates, nm(rules.BOTTOM_PLATE_SPACE)).is_empty()
    assert (plates - units.sized(nm(MARGIN))).is_empty()


def test_summing_node_is_the_unit_plates_straps_and_stubs(drawn):
    array, layers, units, dummies = drawn
    net = layers["met4"].interacting(as_region(array.pins[TOP].box))
    wires = net - units

    assert ((net & layers["capm"]) ^ units).is_empty()
    # everything off the plates is a wire exactly STRAP wide: none survives shrinking by half of it
    assert wires.width_check(nm(STRAP)).is_empty()
    assert wires.sized(-nm(STRAP) // 2).is_empty()
    # merged pieces that touch are one piece, so no dummy's met4 touches the net
    assert (net & dummies).is_empty()
    assert (layers["via3"] & wires).is_empty()


def test_every_unit_sub_unit_has_the_same_summing_met4_over_its_plate(drawn):
    array, layers, units, dummies = drawn
    net = layers["met4"].interacting(as_region(array.pins[TOP].box))
    stubs = 2 * nm(MARGIN) * nm(STRAP)
    for _, box in array.sub_units:
        margin = as_region(box.grow(MARGIN)) - as_region(box)
        assert (net & margin).area() == stubs, box
        assert (net & as_region(box.grow(MARGIN))).area() == nm(SIZE) ** 2 + stubs, box
    assert (net & dummies.sized(nm(MARGIN))).is_empty()

    # off the plates the net lies over the shield but for each stub's crossing of the capm.2b gap
    shield = layers["met3"].interacting(as_region(array.pins[DUMMY].box))
    bare = net - units.sized(nm(MARGIN)) - shield
    assert bare.area() == 16 * 2 * nm(rules.BOTTOM_PLATE_SPACE) * nm(STRAP)


def test_two_sub_units_per_unit():
    array = CentroidArray(UNITS, 2, SIZE)
    assert (array.rows, array.columns) == (2, 4)
    assert len(array.sub_units) == 8 and len(array.dummies) == 16
    assert region(flat(array), "capm").count() == 24


def test_pins_and_cell_names(drawn):
    array, _, _, _ = drawn
    assert {name: pin.layer for name, pin in array.pins.items()} == {
        TOP: "met4", DUMMY: "met3", "C1": "met1", "C2": "met1", "C3": "met1", "C4": "met1"}
    assert array.cell.name == "centroid_C1_C2_C3_C4_x4_s9p19"
    assert CentroidArray(UNITS, PER_UNIT, SIZE, name="capdac_array").cell.name == "capdac_array"


def test_spice_lines(drawn):
    array, _, _, _ = drawn
    lines = array.spice("XC", "SUM", {unit: f"B{index}" for index, unit in enumerate(UNITS, 1)}, dummy="DUM")
    model = "sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=1"
    assert lines[:5] == [f"XCC1_{index} SUM B1 {model}" for index in range(4)] + [f"XCC2_0 SUM B2 {model}"]
    assert len(lines) == 36 and lines[-1] == f"XCdummy_19 DUM DUM {model}"
    with pytest.raises(ValueError, match="nets must map each unit of C1, C2, C3, C4 to a net"):
        array.spice("XC", "SUM", {"C1": "B1"})


def test_on_grid(drawn):
    array, _, _, _ = drawn
    assert_on_grid(flat(array))
    assert_on_grid(CentroidArray(UNITS, 2, SIZE).cell)
    assert_on_grid(capdac.build())


@pytest.mark.parametrize("units, least", [(tuple("ABCDE"), 3.62), (tuple("ABCDEFGH"), 6.14)])
def test_tracks_that_do_not_fit_under_a_plate_are_refused(units, least):
    with pytest.raises(ValueError, match=f"{len(units)} units need sub-units of at least {least:g} um"):
        CentroidArray(units, 2, 2.0)
    assert CentroidArray(units, 2, least).sub_units


@pytest.mark.parametrize("per_unit", [2, 4])
def test_no_two_sub_units_of_a_unit_share_an_edge(per_unit):
    found = arrange(UNITS, per_unit)
    for (row, column), unit in found.items():
        assert found.get((row, column + 1)) != unit and found.get((row + 1, column)) != unit, (row, column)


def test_every_unit_has_the_same_neighbours_at_its_sides():
    # four sides of each unit on every other unit and on the dummy ring
    found = arrange(UNITS, 4)
    for unit in UNITS:
        sides = {other: 0 for other in (*UNITS, DUMMY) if other != unit}
        for (row, column), name in found.items():
            if name == unit:
                for step in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                    sides[found.get((row + step[0], column + step[1]), DUMMY)] += 1
        assert sides == dict.fromkeys(sides, 4), unit


def test_four_sub_units_touch_only_at_the_centre():
    # A mirrored pair of the inner ring is two places corner to corner, so C1 and C2 each touch
    # themselves once there. No common-centroid 4 x 4 placement does without such a touch.
    found = arrange(UNITS, 4)
    touching = sorted((unit, place, (place[0] + 1, place[1] + step)) for place, unit in found.items()
                      for step in (-1, 1) if found.get((place[0] + 1, place[1] + step)) == unit)
    assert touching == [("C1", (1, 1), (2, 2)), ("C2", (1, 2), (2, 1))]


def test_four_sub_units_balance_corners_and_edges():
    # C1 and C2 hold the inner places and the corners, C3 and C4 the edges. Their sums of squared
    # distance from the centre are equal, so a radial gradient moves no Delta.
    found = arrange(UNITS, 4)
    spread = {unit: sum((row - 1.5) ** 2 + (column - 1.5) ** 2 for (row, column), name in found.items() if name == unit)
              for unit in UNITS}
    assert spread == dict.fromkeys(UNITS, 10.0)


def test_no_common_centroid_four_by_four_touches_less():
    # every 4 x 4 placement of four units four times, common centroid and with no shared edge
    places = [(row, column) for row in range(4) for column in range(4)]
    fewest, found = [], {}

    def fill(index, counts):
        if index == len(places):
            if all(sum(row for (row, _), name in found.items() if name == unit) == 6 and
                   sum(column for (_, column), name in found.items() if name == unit) == 6 for unit in range(4)):
                fewest.append(sum(1 for (row, column), name in found.items() for step in (-1, 1)
                                  if found.get((row + 1, column + step)) == name))
            return
        row, column = places[index]
        for unit in range(4):
            # units named in order of first use, so no placement is searched under other names
            if counts[unit] == 4 or (unit and not counts[unit - 1]):
                continue
            if unit in (found.get((row - 1, column)), found.get((row, column - 1))):
                continue
            found[places[index]] = unit
            counts[unit] += 1
            fill(index + 1, counts)
            counts[unit] -= 1
            del found[places[index]]

    fill(0, [0] * 4)
    assert min(fewest) == 2


def test_four_sub_units_put_each_unit_once_in_every_row_and_column():
    found = arrange(UNITS, 4)
    for index in range(4):
        assert sorted(found[(index, column)] for column in range(4)) == list(UNITS)
        assert sorted(found[(row, index)] for row in range(4)) == list(UNITS)


@pytest.mark.xfail(strict=True, reason="a listed miss: a gradient rising along one diagonal and falling along the "
                   "other moves C1 by -4 and C2 by +4 place products; mirrored pairs carry equal products, and "
                   "no 4 x 4 common centroid without shared edges cancels them")
def test_four_sub_units_cancel_a_saddle_gradient():
    found = arrange(UNITS, 4)
    saddle = {unit: sum((row - 1.5) * (column - 1.5) for (row, column), name in found.items() if name == unit)
              for unit in UNITS}
    assert saddle == dict.fromkeys(UNITS, 0.0)
