"""Noise budget: a hand point, the lines just past, the self-consistent solver and bad input"""

import math

import pytest

from north_shuffle.model.budget import (
    CROSSOVER,
    NOISE,
    BudgetError,
    Judging,
    budget,
    compensation_ratio,
    gm_floor,
    hold_allowance,
    input_capacitance_limit,
    main,
    meets_floor,
    sampled_noise,
    self_consistent,
    unit_at,
)
from north_shuffle.model.table import ModelError
from north_shuffle.sizing.corners import by_name

FF, PF, UV = 1e-15, 1e-12, 1e-6
BOLTZMANN = 1.380649e-23

# sw_cap_mim_ca of the kit's continuous model at low, nominal and high capacitors, fF/um2
LOW, NOMINAL, HIGH = 1.78, 2.00, 2.23


def test_judging_corners_are_the_studys():
    for judging in (NOISE, CROSSOVER):
        corner = by_name(judging.name)
        assert (corner.cap, corner.temp) == (judging.capacitors, judging.celsius)
    assert unit_at(700 * FF, NOISE) < 700 * FF < unit_at(700 * FF, CROSSOVER)


def test_hand_point_700_ff_hot_high():
    # sub-units of 9.19 um: 1.78 x 9.245^2 / (2.00 x 9.34^2) = 0.871987 at ff_hot_high and
    # 2.23 x 9.435^2 / (2.00 x 9.34^2) = 1.137799 at ss_hot_low, so Cu 610.391 and 796.459 fF
    # 4 Cu + Cpar + Cin = 2441.564 + 190 + 340 = 2971.564 fF and 3185.837 + 530 = 3715.837 fF
    # beta 610.391 / 2971.564 = 0.205411 and 796.459 / 3715.837 = 0.214342
    # 2 k T at 398.15 K = 1.099411e-20 J
    # vs^2 = 1.099411e-20 x 2971.564e-15 / 2441.564e-15^2 = 5.48036e-9 V2, vs 74.030 uV
    # vhold^2 = 142^2 - 5480.36 - 19^2 = 14322.64 uV2, vhold 119.677 uV
    # gm1 = 1.099411e-20 x 2 pi x 80e6 / (16 x 0.205411 x 0.214342 x 14322.64e-12) = 0.54772 mS
    point = budget(700 * FF, 190 * FF, 0.34 * PF, 1.0, 1.0)
    assert point.unit_noise == pytest.approx(610.391 * FF, rel=1e-4)
    assert point.unit_crossover == pytest.approx(796.459 * FF, rel=1e-4)
    assert point.beta_noise == pytest.approx(0.205411, rel=1e-4)
    assert point.beta_crossover == pytest.approx(0.214342, rel=1e-4)
    assert point.sampled == pytest.approx(74.030 * UV, rel=1e-4)
    assert point.hold == pytest.approx(119.677 * UV, rel=1e-4)
    assert point.gm_floor == pytest.approx(0.54772e-3, rel=1e-4)

    # alpha / delta scales the floor
    assert budget(700 * FF, 190 * FF, 0.34 * PF, 4.0, 0.8).gm_floor == pytest.approx(5 * point.gm_floor, rel=1e-12)


def test_mim_over_mos():
    assert compensation_ratio("mos") == 1.0
    assert compensation_ratio("mim") == pytest.approx(HIGH / LOW, rel=1e-9)
    mos = budget(700 * FF, 190 * FF, 0.34 * PF, 1.0, 1.0, compensation="mos")
    mim = budget(700 * FF, 190 * FF, 0.34 * PF, 1.0, 1.0, compensation="mim")
    assert mim.gm_floor / mos.gm_floor == pytest.approx(HIGH / LOW, rel=1e-9)


def test_noise_total_just_past():
    # sampled 74.030 uV and switches 19 uV need sqrt(5480.36 + 361) = 76.4261 uV
    needed = math.hypot(74.030, 19.0) * UV
    with pytest.raises(BudgetError, match="no hold-phase noise left"):
        hold_allowance(needed * (1 - 1e-9), 74.030 * UV, 19 * UV)
    assert hold_allowance(needed * (1 + 1e-6), 74.030 * UV, 19 * UV) > 0

    sampled = budget(700 * FF, 190 * FF, 0.34 * PF, 1.0, 1.0).sampled
    with pytest.raises(BudgetError, match="no hold-phase noise left"):
        budget(700 * FF, 190 * FF, 0.34 * PF, 1.0, 1.0, total=math.hypot(sampled, 19 * UV) * (1 - 1e-9))


def test_gm_just_past_the_floor():
    floor = budget(700 * FF, 190 * FF, 0.34 * PF, 5.0, 1.0, compensation="mim").gm_floor
    assert not meets_floor(floor * (1 - 1e-9), floor)
    assert meets_floor(floor, floor)
    assert meets_floor(floor * (1 + 1e-9), floor)
    assert not meets_floor(1e-3, 2e-3)
    assert meets_floor(2e-3, 1e-3)


def hand_iteration(unit, transit, ratio):
    """Cin = gm1 / (2 pi fT) iterated from zero with the budget written out, MOS Cc"""
    kt2 = 2 * BOLTZMANN * 398.15
    noise = unit * LOW * 9.245**2 / (NOMINAL * 9.34**2)
    crossover = unit * HIGH * 9.435**2 / (NOMINAL * 9.34**2)
    cin = 0.0
    for _ in range(500):
        beta_noise = noise / (4 * noise + 190 * FF + cin)
        beta_crossover = crossover / (4 * crossover + 190 * FF + cin)
        sampled2 = kt2 * (4 * noise + 190 * FF + cin) / (4 * noise) ** 2
        hold2 = (142 * UV) ** 2 - sampled2 - (19 * UV) ** 2
        gm = ratio * kt2 * 2 * math.pi * 80e6 / (16 * beta_noise * beta_crossover * hold2)
        cin = gm / (2 * math.pi * transit)
    return cin, gm


def test_self_consistent_against_hand_iteration():
    cin, gm = hand_iteration(700 * FF, 1.2e9, 4.0)
    point = self_consistent(700 * FF, 190 * FF, 1.2e9, 4.0, 1.0)
    assert point.input_capacitance == pytest.approx(cin, rel=1e-6)
    assert point.gm_floor == pytest.approx(gm, rel=1e-6)
    assert point.input_capacitance == pytest.approx(point.gm_floor / (2 * math.pi * 1.2e9), rel=1e-9)


def test_self_consistent_takes_the_least_fixed_point():
    # the map Cin -> gm1 / (2 pi fT) stays above Cin below the point and crosses back later
    point = self_consistent(700 * FF, 190 * FF, 1.2e9, 4.0, 1.0)

    def following(cin):
        return budget(700 * FF, 190 * FF, cin, 4.0, 1.0).gm_floor / (2 * math.pi * 1.2e9)

    below = [point.input_capacitance * step / 10 for step in range(10)]
    assert all(following(cin) > cin for cin in below)
    limit = input_capacitance_limit(700 * FF, 190 * FF)
    above = [point.input_capacitance + (limit - point.input_capacitance) * step / 10 for step in range(1, 10)]
    assert following(above[0]) < above[0]
    assert any(following(cin) > cin for cin in above)


def test_no_self_consistent_point():
    with pytest.raises(BudgetError, match="no self-consistent point at fT 0.21 GHz"):
        self_consistent(700 * FF, 190 * FF, 0.21e9, 5.0, 1.0)
    with pytest.raises(BudgetError, match="within 3 iterations"):
        self_consistent(700 * FF, 190 * FF, 1.2e9, 4.0, 1.0, iterations=3)


@pytest.mark.parametrize("bad", [None, "700f", float("nan"), float("inf"), -700 * FF, 0.0, True])
def test_bad_unit(bad):
    assert issubclass(BudgetError, ValueError)
    with pytest.raises(BudgetError):
        budget(bad, 190 * FF, 0.34 * PF, 1.0, 1.0)


@pytest.mark.parametrize("name, bad", [
    ("parasitic", -1 * FF), ("parasitic", None), ("input_capacitance", "0.34p"), ("input_capacitance", float("nan")),
    ("alpha", 0.1), ("alpha", 25.0), ("alpha", None), ("delta", 0.0), ("delta", 1.5), ("delta", "1"),
    ("crossover", 0.0), ("total", -142 * UV), ("switches", float("nan")), ("compensation", "mom"),
])
def test_bad_inputs(name, bad):
    given = dict(unit=700 * FF, parasitic=190 * FF, input_capacitance=0.34 * PF, alpha=1.0, delta=1.0)
    given[name] = bad
    with pytest.raises(BudgetError):
        budget(**given)


def test_bad_inputs_elsewhere():
    for call in (
        lambda: sampled_noise(700 * FF, 190 * FF, 0.34 * PF, None),
        lambda: gm_floor(1.0, 1.0, 80e6, 120 * UV, 1.2, 0.2, 398.15),
        lambda: meets_floor(None, 1e-3),
        lambda: meets_floor(1e-3, float("nan")),
        lambda: self_consistent(700 * FF, 190 * FF, -1e9, 4.0, 1.0),
        lambda: self_consistent(700 * FF, 190 * FF, 1e9, 4.0, 1.0, iterations=2.5),
    ):
        with pytest.raises(BudgetError):
            call()


def test_kit_is_needed(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        unit_at(700 * FF, NOISE)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ModelError, match="cannot read the kit's file"):
        unit_at(700 * FF, NOISE)


def test_command_line(capsys):
    main(["--unit-ff", "700", "--ft-ghz", "1.2", "--ratio", "4"])
    printed = capsys.readouterr().out
    row = next(line for line in printed.splitlines() if line.split()[:1] == ["700"])
    assert row.split()[1:9] == ["610.4", "796.5", "0.2054", "0.2143", "74.0", "119.7", "0.548", "0.686"]
    assert "fT 1.2 GHz, alpha/delta 4" in printed
    for garbled in (["--ft-ghz", "nan"], ["--ratio", "50", "--ft-ghz", "1"], ["--unit-ff", "-700"]):
        with pytest.raises(SystemExit) as stopped:
            main(garbled)
        assert stopped.value.code == 2


def test_unknown_capacitor_corner_is_refused():
    with pytest.raises(ModelError, match="no corner 'typical'"):
        unit_at(700 * FF, Judging("tt", "typical", 27.0))
