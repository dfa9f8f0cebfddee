"""The bootstrap cell's generator against its schematic"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from north_shuffle.layout import rules
from north_shuffle.layout.shapes import on_grid
from tests.regions import region

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def flat():
    spec = importlib.util.spec_from_file_location("bootstrap_cell", ROOT / "cells" / "bootstrap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build().copy("flat").flatten()


def schematic():
    lines = (ROOT / "netlist" / "bootstrap.spice").read_text().splitlines()
    return [line.split() for line in lines if line.startswith("X")]



def test_ports_and_well_nets_are_labelled_on_metal(flat):
    texts = {label.text: (label.layer, label.texttype) for label in flat.labels}
    assert set(texts) == {"IN", "OUT", "ON", "GATE", "VDD", "VSS", "BOT", "TOP"}
    assert all(kind in rules.LABELS.values() for kind in texts.values())


def test_gates_add_up_to_the_schematic(flat):
    fingers = sum(int(re.search(r"m=(\d+)", " ".join(line)).group(1)) for line in schematic() if "fet" in line[5])
    gates = region(flat, "poly") & region(flat, "diff")
    assert gates.count() == fingers


def test_one_mim_of_the_schematics_size(flat):
    line = next(line for line in schematic() if "cap_mim" in line[3])
    w, l = (float(re.search(rf"{key}=([\d.]+)", " ".join(line)).group(1)) for key in ("w", "l"))
    capm = region(flat, "capm")
    assert capm.count() == 1
    assert capm.area() / 1e6 == pytest.approx(w * l)


def test_cell_is_on_grid(flat):
    step = round(rules.GRID * 1000)
    for polygon in flat.get_polygons():
        for x, y in polygon.points:
            assert round(x * 1000) % step == 0 and round(y * 1000) % step == 0, (polygon.layer, x, y)
    for text in flat.labels:
        assert on_grid(text.origin[0]) and on_grid(text.origin[1])


@pytest.mark.parametrize("arguments, words", [
    ([], "usage"),
    (["one.gds", "two.gds"], "usage"),
    (["nokit/missing/folder/bootstrap.gds"], "error opening output file"),
])
def test_generator_refuses_a_missing_or_garbled_path(tmp_path, arguments, words):
    result = subprocess.run([sys.executable, str(ROOT / "cells" / "bootstrap.py"), *arguments], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert words in (result.stdout + result.stderr).lower()


def test_generator_writes_its_gds(tmp_path):
    out = tmp_path / "bootstrap.gds"
    result = subprocess.run([sys.executable, str(ROOT / "cells" / "bootstrap.py"), str(out)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "bootstrap" in {cell.name for cell in gdstk.read_gds(out).top_level()}
