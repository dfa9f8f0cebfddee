"""The comparator cells' generator against their schematics"""

import importlib.util
import re
from collections import Counter
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from north_shuffle.checks import guard_ring
from north_shuffle.layout import rules
from north_shuffle.layout.shapes import on_grid
from tests.regions import region

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("comparator", "comparator_225", "comparator_75")


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("comparator_cell", ROOT / "cells" / "comparator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(generator):
    return {name: generator.build(name) for name in CELLS}


@pytest.fixture(scope="module")
def flat(built):
    return {name: cell.copy(f"{name}_flat").flatten() for name, cell in built.items()}


def schematic(name):
    text = (ROOT / "netlist" / f"{name}.spice").read_text()
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def ports(name):
    text = (ROOT / "netlist" / f"{name}.spice").read_text()
    return set(re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE).group(1).split())


def size(line, key):
    return float(re.search(rf"\b{key}=([\d.]+)", " ".join(line)).group(1))


@pytest.mark.parametrize("name", CELLS)
def test_schematic_is_the_cell_of_its_name(name):
    text = (ROOT / "netlist" / f"{name}.spice").read_text()
    assert re.search(rf"^\.subckt {name} ", text, re.MULTILINE)


def device(kind, w, l, drain, gate, source):
    return kind, round(float(w), 3), round(float(l), 3), gate, tuple(sorted((drain, source)))


@pytest.mark.parametrize("name", CELLS)
def test_devices_have_the_schematics_sizes_and_nets(generator, name):
    drawn = Counter()
    for group in generator.floor_plan(generator.Parts()):
        for row in group.rows:
            for slot in row.slots:
                part, nets = slot.part, slot.nets
                if isinstance(part, generator.Pair):
                    for drain, gate in ((nets["DA"], nets["GA"]), (nets["DB"], nets["GB"])):
                        drawn[device(part.kind, part.w, part.l, drain, gate, nets["S"])] += part.fingers
                    drawn[device(part.kind, part.w, part.l, nets["DA"], nets["DUMMY"], nets["DUMMY"])] += 2
                else:
                    drawn[device(part.kind, part.w, part.l, nets["D"], nets["G"], nets["S"])] += part.fingers
    wanted = Counter()
    for line in schematic(name):
        if "fet" not in line[5]:
            continue
        kind = line[5].removeprefix("sky130_fd_pr__")
        assert line[4] == ("VSS" if kind.startswith("nfet") else "VDD"), line
        wanted[device(kind, size(line, "w"), size(line, "l"), *line[1:4])] += int(size(line, "m"))
    assert drawn == wanted


@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_labelled_on_its_metal(flat, name):
    cell = flat[name]
    assert {text.text for text in cell.labels} == ports(name)
    for text in cell.labels:
        layer = next(layer for layer, kind in rules.LABELS.items() if kind == (text.layer, text.texttype))
        x, y = (round(value * 1000) for value in text.origin)
        assert region(cell, layer).interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, text.text


@pytest.mark.parametrize("name", CELLS)
def test_gates_add_up_to_the_schematic(flat, name):
    fingers = sum(int(size(line, "m")) for line in schematic(name) if "fet" in line[5])
    gates = region(flat[name], "poly") & region(flat[name], "diff")
    assert gates.count() == fingers


@pytest.mark.parametrize("name", CELLS)
def test_mim_area_and_units_match_the_schematic(flat, name):
    lines = [line for line in schematic(name) if "cap_mim" in line[3]]
    capm = region(flat[name], "capm")
    assert capm.count() == sum(int(size(line, "m")) for line in lines)
    assert capm.area() / 1e6 == pytest.approx(sum(size(line, "w") * size(line, "l") * size(line, "m")
                                                  for line in lines))


@pytest.mark.parametrize("name", CELLS)
def test_arrays_are_mirror_images(flat, name):
    capm = region(flat[name], "capm")
    mirrored = capm.transformed(db.Trans(db.Trans.M90))
    assert (capm ^ mirrored).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_cell_is_on_grid(flat, name):
    step = round(rules.GRID * 1000)
    for polygon in flat[name].get_polygons():
        for x, y in polygon.points:
            assert round(x * 1000) % step == 0 and round(y * 1000) % step == 0, (polygon.layer, x, y)
    for text in flat[name].labels:
        assert on_grid(text.origin[0]) and on_grid(text.origin[1])


@pytest.mark.parametrize("name", CELLS)
def test_every_device_in_a_closed_ring_on_its_supply(built, name, tmp_path):
    cell = built[name]
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(tmp_path / f"{name}.gds")
    report = guard_ring.check(tmp_path / f"{name}.gds")
    assert report.devices > 0
    assert report.problems == []


@pytest.mark.parametrize("name", CELLS)
def test_generator_writes_the_cell_its_file_names(tmp_path, name):
    out = tmp_path / f"{name}.gds"
    result = subprocess.run([sys.executable, str(ROOT / "cells" / "comparator.py"), str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert [cell.name for cell in gdstk.read_gds(out).top_level()] == [name]


@pytest.mark.parametrize("arguments, words", [
    ([], "usage"),
    (["one.gds", "two.gds"], "usage"),
    (["comparator_150.gds"], "no comparator cell named 'comparator_150'"),
    (["bootstrap.gds"], "no comparator cell named 'bootstrap'"),
])
def test_generator_refuses_a_wrong_stem_or_a_missing_argument(tmp_path, arguments, words):
    result = subprocess.run([sys.executable, str(ROOT / "cells" / "comparator.py"), *arguments], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert words in result.stdout + result.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_build_refuses_an_unknown_name(generator):
    with pytest.raises(ValueError, match="no comparator named 'comparator_0'"):
        generator.build("comparator_0")
