"""The guard-ring check on small cells of our own and on the bootstrap"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from north_shuffle.checks import guard_ring
from tests.cases import guard_ring_cases as cases

ROOT = Path(__file__).resolve().parent.parent
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
DEVICE = {NFET: "nfet", PFET: "pfet"}
RING = {NFET: "p+", PFET: "n+"}


def run(capsys, path, *options):
    code = guard_ring.main([str(path), *options])
    return code, capsys.readouterr().out.splitlines()


def at(centre):
    return {"x": f"{centre[0]:g}", "y": f"{centre[1]:g}"}


def failed_with(code, lines, problem):
    assert code == 1
    assert lines[:-1] == [problem]
    assert lines[-1].startswith("guard-ring check failed:")


def cannot_run(code, lines, problem, path):
    assert code == 1
    assert lines == [problem, guard_ring.CANNOT_RUN.format(path=path)]


@pytest.fixture(scope="module")
def bootstrap(tmp_path_factory):
    path = tmp_path_factory.mktemp("bootstrap") / "bootstrap.gds"
    subprocess.run([sys.executable, str(ROOT / "cells" / "bootstrap.py"), str(path)], check=True, cwd=ROOT)
    return path


def test_good_nmos_and_pmos_pass(capsys, tmp_path):
    path, _ = cases.good(tmp_path)
    assert run(capsys, path) == (0, [guard_ring.PASSED.format(cell="top", count=2)])


def test_net_is_traced_up_to_met4_and_not_through_a_mim(capsys, tmp_path):
    path, _ = cases.stacked(tmp_path)
    assert run(capsys, path) == (0, [guard_ring.PASSED.format(cell="top", count=1)])


@pytest.mark.parametrize("kind", [NFET, PFET])
@pytest.mark.parametrize("gap", [1, 0.005])
def test_gap_in_the_ring_fails(capsys, tmp_path, kind, gap):
    path, centres = cases.broken(tmp_path, gap, kind)
    problem = guard_ring.GAP.format(ring=RING[kind], device=DEVICE[kind], **at(centres[0]))
    failed_with(*run(capsys, path), problem)


@pytest.mark.parametrize("kind", [NFET, PFET])
def test_ring_of_abutting_pieces_passes(capsys, tmp_path, kind):
    path, _ = cases.broken(tmp_path, 0, kind)
    assert run(capsys, path) == (0, [guard_ring.PASSED.format(cell="top", count=1)])


def test_missing_ring_fails(capsys, tmp_path):
    path, centres = cases.bare(tmp_path)
    failed_with(*run(capsys, path), guard_ring.NO_RING.format(ring="p+", device="nfet", **at(centres[0])))


@pytest.mark.parametrize("kind", [NFET, PFET])
def test_wrong_tap_type_fails(capsys, tmp_path, kind):
    path, centres = cases.wrong_tap(tmp_path, kind)
    ring = RING[kind]
    problem = guard_ring.WRONG_TAP.format(ring=ring, other=guard_ring.OTHER[ring], device=DEVICE[kind],
                                          **at(centres[0]))
    failed_with(*run(capsys, path), problem)


@pytest.mark.parametrize("net, found", [("VDD", "net VDD"), (None, guard_ring.UNLABELLED_NET)])
def test_ring_on_the_wrong_net_fails(capsys, tmp_path, net, found):
    path, centres = cases.wrong_net(tmp_path, net)
    problem = guard_ring.WRONG_NET.format(ring="p+", device="nfet", found=found, expected="VSS", **at(centres[0]))
    failed_with(*run(capsys, path), problem)


@pytest.mark.parametrize("ringed_first", [True, False])
def test_the_device_without_a_ring_is_named(capsys, tmp_path, ringed_first):
    path, centres = cases.pair(tmp_path, ringed_first)
    bad = centres[1] if ringed_first else centres[0]
    failed_with(*run(capsys, path), guard_ring.NO_RING.format(ring="p+", device="nfet", **at(bad)))


def test_isolated_well_on_a_well_net_passes(capsys, tmp_path):
    path, _ = cases.isolated(tmp_path, "BOT")
    assert run(capsys, path, "--well", "BOT") == (0, [guard_ring.PASSED.format(cell="top", count=1)])


@pytest.mark.parametrize("body, options, expected", [
    ("XBODY", ["--well", "BOT"], guard_ring.WELL_NETS.format(names="BOT")),
    ("BOT", [], guard_ring.NO_WELL_NETS),
])
def test_isolated_well_on_an_unlisted_net_fails(capsys, tmp_path, body, options, expected):
    path, centres = cases.isolated(tmp_path, body)
    problem = guard_ring.WRONG_NET.format(ring="p+", device="nfet", found=f"net {body}", expected=expected,
                                          **at(centres[0]))
    failed_with(*run(capsys, path, *options), problem)


def test_diffusion_of_neither_kind_fails(capsys, tmp_path):
    path, centres = cases.unknown(tmp_path)
    failed_with(*run(capsys, path), guard_ring.UNKNOWN_DEVICE.format(**at(centres[0])))


def test_missing_gds_fails(capsys, tmp_path):
    path = tmp_path / "absent.gds"
    cannot_run(*run(capsys, path), guard_ring.NO_GDS.format(path=path), path)


def test_garbled_gds_fails(capsys, tmp_path):
    path = cases.garbled(tmp_path)
    reason = "no GDS header record"
    cannot_run(*run(capsys, path), guard_ring.UNREADABLE.format(path=path, reason=reason), path)


def test_truncated_gds_fails(capsys, tmp_path):
    path = cases.truncated(tmp_path)
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0].startswith(guard_ring.UNREADABLE.format(path=path, reason=""))
    assert lines[-1] == guard_ring.CANNOT_RUN.format(path=path)


def test_missing_cell_fails(capsys, tmp_path):
    path, _ = cases.good(tmp_path)
    cannot_run(*run(capsys, path, "--cell", "absent"), guard_ring.NO_CELL.format(cell="absent", path=path), path)


def test_several_top_cells_need_a_name(capsys, tmp_path):
    path, _ = cases.two_tops(tmp_path)
    cannot_run(*run(capsys, path), guard_ring.SEVERAL_TOPS.format(path=path, names="other, top"), path)
    assert run(capsys, path, "--cell", "other") == (0, [guard_ring.PASSED.format(cell="other", count=1)])


def test_cell_without_devices_fails(capsys, tmp_path):
    path, _ = cases.empty(tmp_path)
    cannot_run(*run(capsys, path), guard_ring.NO_DEVICES.format(cell="top"), path)


def test_bootstrap_passes_with_its_well_nets(bootstrap):
    command = [sys.executable, "-m", "north_shuffle.checks.guard_ring", str(bootstrap), "--well", "BOT", "--well", "TOP"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    pattern = re.escape(guard_ring.PASSED).replace(r"\{cell\}", "bootstrap").replace(r"\{count\}", r"\d+")
    assert re.fullmatch(pattern, result.stdout.strip())


def test_bootstrap_fails_without_its_well_nets(capsys, bootstrap):
    code, lines = run(capsys, bootstrap)
    assert code == 1
    assert any("is on net BOT" in line for line in lines)
    assert any("is on net TOP" in line for line in lines)
