"""Delta check: figures and limits from unit weights, the planted C1 fault, the command line, and the signoff rows"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from north_shuffle.checks import delta
from north_shuffle.checks.delta import COUPLING_LIMIT_FF, DELTA_LIMIT_PCT, figures, misses, notes, worst

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "capdac_hand.spice"
EQUAL = [0.1, 0.1, 0.1, 0.1]
NAMES = ([f"weight_c{index}_ff" for index in (1, 2, 3, 4)] + [f"coupling_c{index}_ff" for index in (1, 2, 3, 4)]
         + ["delta1_pct", "delta2_pct", "delta3_pct", "delta_pct", "unequal_coupling_ff", "summing_other_ff"])


def weights(d1=0.0, d2=0.0, d3=0.0):
    """Unit weights of mean 1 whose Delta1 to Delta3 are d1 to d3 percent"""
    d1, d2, d3 = d1 / 100, d2 / 100, d3 / 100
    return [1 + d1 / 4 + d2 / 2, 1 + d1 / 4 - d2 / 2, 1 - d1 / 4 + d3 / 2, 1 - d1 / 4 - d3 / 2]


@pytest.fixture
def plain(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_CAP"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def run(capsys, *argv):
    code = delta.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


# figures and limits


@pytest.mark.parametrize("index", [1, 2, 3])
@pytest.mark.parametrize("value, past", [(0.501, True), (-0.501, True), (0.499, False), (-0.499, False), (0.5, False)])
def test_delta_limit(index, value, past):
    found = figures(weights(**{f"d{index}": value}), EQUAL, 0.3)
    assert found[f"delta{index}_pct"] == pytest.approx(value, abs=1e-6)
    assert found["delta_pct"] == pytest.approx(abs(value), abs=1e-6)
    assert misses(found) == ([f"Delta{index} = {value:g} % is past 0.5 %"] if past else [])


@pytest.mark.parametrize("spread, past", [(0.171, True), (0.169, False), (0.17, False)])
def test_coupling_limit(spread, past):
    found = figures(weights(), [0.1, 0.15, 0.1 + spread, 0.12], 0.3)
    assert found["unequal_coupling_ff"] == pytest.approx(spread, abs=1e-6)
    assert misses(found) == ([f"unequal coupling = {spread:g} fF is past 0.17 fF"] if past else [])


@pytest.mark.parametrize("deltas, index, line", [
    ((0.3, -0.1, 0.2), 1, "# the worst is Delta1 = 0.3 %"),
    ((0.1, 0.2, -0.4), 3, "# the worst is Delta3 = -0.4 %"),
    ((-0.2, 0.1, 0.15), 1, "# the worst is Delta1 = -0.2 %"),
])
def test_worst_delta(deltas, index, line):
    found = figures(weights(*deltas), EQUAL, 0.3)
    assert worst(found)[0] == index
    assert notes(found) == [line]


def test_planted_fault_c1_ten_percent_large():
    # mean (1.1 + 3) / 4 = 1.025, e1 = 1.1 / 1.025 - 1 = 0.0731707, e2 = e3 = e4 = 1 / 1.025 - 1 = -0.0243902
    # Delta1 = e1 + e2 - e3 - e4 = e1 - e2 = 0.1 / 1.025 = 9.756098 %, Delta2 = e1 - e2 the same, Delta3 = 0
    found = figures([1.1, 1, 1, 1], EQUAL, 0.3)
    assert [found[f"delta{index}_pct"] for index in (1, 2, 3)] == pytest.approx([9.756098, 9.756098, 0], abs=1e-6)
    past = ["# Delta1 = 9.76 % is past 0.5 %", "# Delta2 = 9.76 % is past 0.5 %"]
    assert notes(found) == ["# the worst is Delta1 = 9.76 %", *past]


# command line


def test_command_on_the_hand_netlist():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "north_shuffle.checks.delta", str(HAND)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    printed = [re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line) for line in lines if not line.startswith("#")]
    assert all(printed), lines
    found = {match[1]: float(match[2]) for match in printed}
    assert list(found) == NAMES
    assert found["weight_c2_ff"] == pytest.approx(69.87, abs=1e-6)
    assert found["delta_pct"] == pytest.approx(abs(found["delta2_pct"]), abs=1e-6)
    assert "# the worst is Delta2 = -1.24 %" in lines


def test_strict_exits_1_past_a_limit(capsys, plain, tmp_path):
    assert run(capsys, HAND)[0] == 0
    assert run(capsys, HAND, "--strict")[0] == 1
    path = tmp_path / "capdac.spice"
    path.write_text(HAND.read_text().replace("l=4.1", "l=4"))
    assert run(capsys, path, "--strict")[0] == 0


@pytest.mark.parametrize("text, says", [
    ("* capdac\n.subckt capdac SUM B1 B2 B3 B4 DUM\nX1 SUM B1 ~~~\n", "line 3 instantiates the subcircuit ~~~"),
    ("* capdac\n.subckt capdac SUM B1 B2 B3 B4 DUM\n= = =\n", "line 3 cannot be read: = = ="),
    (b"\x00\xff\xfe garbage", "cannot read the netlist"),
    (None, "cannot read the netlist"),
])
def test_unreadable_netlist_exits_2(capsys, plain, tmp_path, text, says):
    path = tmp_path / "capdac.spice"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    code, out, err = run(capsys, path)
    assert (code, out, len(err)) == (2, [], 1)
    assert err[0].startswith("delta check cannot run:") and says in err[0]


def test_netlist_from_signoff_and_no_corner(capsys, plain):
    assert run(capsys) == (2, [], ["delta check cannot run: no netlist: name one, or set SIGNOFF_NETLIST"])
    plain.setenv("SIGNOFF_NETLIST", str(HAND))
    assert "weight_c1_ff = 69.010000" in run(capsys)[1]
    assert "weight_c1_ff = 80.489312" in run(capsys, "--corner", "high")[1]

    # the bench is corner-free: signoff's corner does not reach it
    plain.setenv("SIGNOFF_CAP", "high")
    assert "weight_c1_ff = 69.010000" in run(capsys)[1]


# signoff rows


def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "mdac.toml").read_text())
    included = config.get("include", [])
    rows = list(config.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


@pytest.mark.parametrize("name, figure, limit", [
    ("delta", "delta.delta_pct", DELTA_LIMIT_PCT),
    ("unequal_coupling", "delta.unequal_coupling_ff", COUPLING_LIMIT_FF),
])
def test_limits_equal_the_signoff_rows(name, figure, limit):
    rows = spec_rows()
    if name not in rows:
        pytest.fail(f"signoff/mdac.toml has no [[spec]] row {name!r} (figure {figure}, max {limit:g}), "
                    f"so the Delta check's limit is held to nothing")
    assert (rows[name]["figure"], rows[name].get("max"), rows[name].get("min")) == (figure, limit, None)
