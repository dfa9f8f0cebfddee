"""The chosen sizing's runs: lines of failed and garbled runs, and the unit sweep's sub-unit count"""

import pytest

from north_shuffle.sizing import chosen, corners, deck
from north_shuffle.sizing.choose import read_sizing

TT = corners.by_name("tt")


def test_a_failed_corner_is_a_line_that_says_so(tmp_path, monkeypatch):
    def failing(*arguments, **keywords):
        raise deck.RunError("ngspice exited with 1")

    monkeypatch.setattr(deck, "run_corner", failing)
    assert chosen.corner_lines(tmp_path, "fc", {}, TT) == ["tt            ngspice failed: ngspice exited with 1"]


def test_a_garbled_run_has_no_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "run_corner", lambda *arguments, **keywords: {"8u": "pm_deg = nan\n", "12u": ""})
    lines = chosen.corner_lines(tmp_path, "fc", {}, TT)
    assert len(lines) == 2
    assert all("no figures" in line for line in lines)


def test_a_bench_without_the_sub_unit_count_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "bench", lambda name, root=None: "* no units\n.control\n.endc\n")
    with pytest.raises(deck.RunError, match="nsub=4"):
        chosen.unit_line(tmp_path, "fc", {}, TT, 2)


def test_without_the_kit_the_command_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit):
        chosen.main(["--out", str(tmp_path / "out.txt")])


@pytest.mark.parametrize("count", [2, 6])
def test_units_of_that_many_sub_units(tmp_path, count):
    # 174.47 fF a sub-unit at tt: 2.00 fF/um2 over (9.19 + 0.15) um squared
    line = chosen.unit_line(tmp_path, *read_sizing(), TT, count)
    assert "no figures" not in line
    unit = float(line.split()[2])
    assert unit == pytest.approx(count * 2.0 * 9.34**2, rel=1e-3)
