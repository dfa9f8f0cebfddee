"""The capdac cell against its schematic, and one extracted coupling against the kit's tables"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cells import capdac
from north_shuffle.layout.centroid import MARGIN, STRAP
from north_shuffle.layout.shapes import write_gds
from north_shuffle.model import unit_weights
from tests.regions import region

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["SUM", "B1", "B2", "B3", "B4", "DUM"]

# Magic's extraction tables of the kit (sky130A.tech, style ngspice): metal4 over metal3
M4_OVER_M3_AF_UM2 = 84.03
M4_EDGE_OVER_M3_AF_UM = 70.52
# metal3 top (2.7861 + 0.845 um) to metal4 bottom (4.0211 um)
M3_TO_M4_UM = 4.0211 - (2.7861 + 0.845)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The cell built and extracted by signoff in a project of its own."""
    project = tmp_path_factory.mktemp("capdac")
    for folder in ("signoff", "netlist", "build/gds"):
        (project / folder).mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "mdac.limits.toml", project / "signoff")
    shutil.copy(ROOT / "netlist" / "capdac.spice", project / "netlist")
    (project / "signoff" / "capdac.toml").write_text(
        'include = "signoff/mdac.limits.toml"\n[library]\ncells = ["capdac"]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "netlist/{cell}.spice"\n'
        f'[[cell]]\nname = "capdac"\nports = "{" ".join(PORTS)}"\n')
    write_gds(capdac.build(), project / "build" / "gds" / "capdac.gds")
    run = subprocess.run(["signoff", "extract", "signoff/capdac.toml", "capdac"], cwd=project,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return (project / "build" / "extracted" / "capdac.spice").read_text()


def schematic_mims():
    text = (ROOT / "netlist" / "capdac.spice").read_text()
    return re.findall(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+) m=(\d+)", text, re.M)


def test_schematic_holds_four_sub_units_a_unit_and_the_dummies():
    mims = schematic_mims()
    for port in ("B1", "B2", "B3", "B4"):
        assert [(w, l, m) for top, bottom, w, l, m in mims if (top, bottom) == ("SUM", port)] == \
            [(f"{capdac.SIZE:g}", f"{capdac.SIZE:g}", "1")] * capdac.PER_UNIT
    assert capdac.PER_UNIT == 4
    assert sum(int(m) for top, bottom, _w, _l, m in mims if top == bottom == "DUM") == 20


def test_every_port_is_labelled():
    assert sorted(label.text for label in capdac.build().labels) == sorted(PORTS)


@pytest.mark.parametrize("per_unit, places", [(capdac.PER_UNIT, 6 * 6), (2, 4 * 6)])
def test_generator_takes_the_sub_units_per_unit(per_unit, places):
    assert region(capdac.build(per_unit), "capm").count() == places


def test_sub_unit_is_175_ff_in_the_kit_model():
    # continuous model at nominal: sw_cap_mim_ca = 2.0 fF/um2 over (w + 0.15 um) squared
    assert 2.0 * (9.19 + 0.15) ** 2 == pytest.approx(174.5, abs=0.5)


def test_coupling_of_one_unit_against_the_kit_tables(extracted):
    # Magic counts the met4 top plate over the capm as metal4 over metal3, then adds the fringe
    # of every met4 edge onto the plate's margin: (2/pi) atan(d/h) of the table's edge value
    # falls within a margin d of a gap h.
    size = capdac.SIZE
    area = size ** 2 + 2 * STRAP * MARGIN
    edges = 4 * size - 2 * STRAP + 4 * MARGIN
    share = 2 / math.pi * math.atan(MARGIN / M3_TO_M4_UM)
    hand = capdac.PER_UNIT * (M4_OVER_M3_AF_UM2 * area + M4_EDGE_OVER_M3_AF_UM * share * edges) / 1000
    found = [float(value) * 1e15 for nets, value in
             re.findall(r"^C\S+ (\S+ \S+) (\S+)$", extracted, re.M) if set(nets.split()) == {"B1", "SUM"}]
    print(f"\nB1 to SUM: extracted {sum(found):.3f} fF, from the tables {hand:.3f} fF")
    assert hand == pytest.approx(34.15, abs=0.01)
    assert sum(found) == pytest.approx(hand, rel=0.1)


def test_reader_takes_the_extracted_netlist(extracted, tmp_path):
    path = tmp_path / "capdac.spice"
    path.write_text(extracted)
    couplings = {nets: float(value) * 1e15 for nets, value in re.findall(r"^C\S+ (\S+ \S+) (\S+)$", extracted, re.M)}
    found = unit_weights(path)

    # four sub-units of 2.00 fF/um2 x (9.19 + 0.15 um) squared, and each unit's coupling to SUM
    for port, weight in zip(("B1", "B2", "B3", "B4"), found.weights_ff):
        coupling = sum(value for nets, value in couplings.items() if set(nets.split()) == {port, "SUM"})
        assert weight == pytest.approx(4 * 2.0 * 9.34 ** 2 + coupling, rel=1e-9)
    assert found.summing_other_ff == pytest.approx(
        sum(value for nets, value in couplings.items() if "SUM" in nets.split() and not {"B1", "B2", "B3", "B4"} & set(nets.split())), rel=1e-9)
