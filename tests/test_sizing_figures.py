"""Op-amp figures: parsing ngspice's lines, and judging a trial at its hardest corner"""

import math

import pytest

from north_shuffle.sizing import figures
from north_shuffle.sizing.corners import STUDY
from north_shuffle.sizing.figures import CONSTRAINTS, PENALTY, VIOLATED, GarbledOutput, judge, parse
from tests.cases.sizing_log import GOOD, log


# the judge reads only each corner's name and supply
CORNERS = STUDY
BIASES = ("8u", "12u")

class RunError(Exception):
    pass


def results(changes=None):
    """Every run passing, but for {(corner, ibias): {figure: [values]} or an error}"""
    runs = {(corner.name, ibias): parse(log()) for corner in CORNERS for ibias in BIASES}
    for place, change in (changes or {}).items():
        runs[place] = change if isinstance(change, BaseException) else parse(log(**change))
    return runs


def index(name):
    return [constraint.name for constraint in CONSTRAINTS].index(name)


def test_all_good_is_feasible():
    verdict = judge(results(), CORNERS)
    assert verdict.feasible
    assert verdict.reasons == []
    assert len(verdict.constraints) == len(CONSTRAINTS)
    assert all(value <= 0 for value in verdict.constraints)
    assert verdict.objective == 0.8


def test_parse_reads_ngspice_exponents():
    assert parse("crossover_mhz       =  8.000000e+01\n") == {"crossover_mhz": [80.0]}


def test_parse_keeps_figures_in_order_and_skips_noise():
    text = "gain_db = 75\nv(out) = 3\nStack = 0 bytes.\ngain_db=7.5e1\n  GAIN_DB   =   -1.5E+00  \ntnom = 27\n"
    assert parse(text) == {"gain_db": [75.0, 75.0, -1.5]}


@pytest.mark.parametrize(
    "line",
    ["gain_db = ", "gain_db =", "gain_db = nan", "gain_db = 1.2.3", "gain_db = inf", "gain_db = 1e999", "gain_db = 73 dB", "gain_db = 1_000", "gain_db = 7.3e+01 at= 1e-09"],
)
def test_garbled_line_names_the_line(line):
    with pytest.raises(GarbledOutput, match="line 3"):
        parse(f"noise\npm_deg = 70\n{line}\n")


def test_garbled_run_makes_the_trial_infeasible():
    with pytest.raises(GarbledOutput) as caught:
        parse(log().replace("pm_deg              =  70.0", "pm_deg = nan"))
    verdict = judge(results({("ff_hot_low", "12u"): caught.value}), CORNERS)
    assert not verdict.feasible
    assert verdict.constraints[index("phase margin")] == VIOLATED
    assert verdict.constraints[index("crossover")] <= 0
    assert any("ff_hot_low 12u: GarbledOutput: line" in reason and "pm_deg = nan" in reason for reason in verdict.reasons)


# constraint, run, figure, failing value, passing value
EDGES = [
    ("gain", ("ss_cold_low", "12u"), "gain_db", 72.99, 73.0),
    ("crossover", ("ss_cold_low", "8u"), "crossover_mhz", 79.99, 80.0),
    ("phase margin", ("ff_cold_high", "12u"), "pm_deg", 64.99, 65.0),
    ("settling", ("tt", "8u"), "settle_ns", 18.51, 18.5),
    ("current", ("ff_hot_high", "12u"), "idd_ma", 1.001, 1.0),
    ("current", ("ff_cold_high", "12u"), "idd_ma", 1.001, 1.0),
    ("noise", ("ff_hot_high", "8u"), "noise_uvrms", 142.01, 142.0),
    ("noise", ("tt", "12u"), "noise_uvrms", 142.01, 142.0),
    ("pair margin", ("ss_hot_low", "12u"), "pair_margin_v", 0.099, 0.1),
    ("pair margin", ("ff_cold_high", "8u"), "pair_margin_v", 0.099, 0.1),
    ("tail margin", ("ss_cold_low", "8u"), "tail_margin_v", 0.099, 0.1),
    ("tail margin", ("ff_hot_high", "12u"), "tail_margin_v", 0.099, 0.1),
    ("inversion", ("ss_hot_low", "8u"), "pair_ic", 2.99, 3.0),
    ("output common mode", ("ff_hot_low", "12u"), "vocm_error_mv", 30.01, 30.0),
    ("output common mode", ("tt", "8u"), "vocm_error_mv", 30.01, 30.0),
]


def change(figure, value):
    if figure == "gain_db":
        return {"gain_db": [value] + GOOD["gain_db"][1:]}
    if figure == "settle_ns":
        return {"settle_ns": [10.0, value]}
    if figure == "vocm_error_mv":
        return {"vocm_error_mv": GOOD["vocm_error_mv"][:4] + [value] + GOOD["vocm_error_mv"][5:]}
    return {figure: [value]}


@pytest.mark.parametrize("name, place, figure, failing, passing", EDGES)
def test_just_past_the_limit_fails_and_at_it_passes(name, place, figure, failing, passing):
    past = judge(results({place: change(figure, failing)}), CORNERS)
    assert not past.feasible
    assert past.constraints[index(name)] > 0
    assert (past.worst[name].corner, past.worst[name].ibias) == place
    assert past.worst[name].value == failing
    assert [value > 0 for value in past.constraints].count(True) == 1

    inside = judge(results({place: change(figure, passing)}), CORNERS)
    assert inside.feasible, inside.reasons
    assert inside.constraints[index(name)] <= 0


def test_violation_is_the_miss_over_the_limit():
    verdict = judge(results({("tt", "8u"): {"crossover_mhz": [60.0]}, ("ff_hot_low", "12u"): change("vocm_error_mv", 60.0)}), CORNERS)
    assert verdict.constraints[index("crossover")] == pytest.approx(20 / 80)
    assert verdict.constraints[index("output common mode")] == pytest.approx(30 / 30)
    assert verdict.constraints[index("phase margin")] == pytest.approx((65 - 70) / 65)


@pytest.mark.parametrize("beta", [0.1, 0.05, 0.0125])
def test_gain_at_the_beta_line(beta):
    line = 20 * math.log10(1 / (0.001 * beta))
    assert line > 73
    at = judge(results({("ff_hot_low", "8u"): {"gain_db": [line] * 9, "beta": [beta]}}), CORNERS)
    assert at.feasible, at.reasons
    assert at.worst["gain"].limit == line
    below = judge(results({("ff_hot_low", "8u"): {"gain_db": [line - 0.01] * 9, "beta": [beta]}}), CORNERS)
    assert not below.feasible
    assert below.constraints[index("gain")] == pytest.approx(0.01 / line)


def test_gain_limit_is_the_beta_of_the_same_run():
    # 78 dB meets 73 at beta 0.25 but not 80 at beta 0.1, which another run has
    verdict = judge(results({("tt", "8u"): {"gain_db": [78.0] * 9}, ("tt", "12u"): {"beta": [0.1]}}), CORNERS)
    assert verdict.feasible, verdict.reasons
    verdict = judge(results({("tt", "12u"): {"gain_db": [78.0] * 9, "beta": [0.1]}}), CORNERS)
    assert not verdict.feasible
    assert verdict.worst["gain"].limit == pytest.approx(80)


def test_only_the_listed_corners_and_biases_judge():
    verdict = judge(
        results(
            {
                ("tt", "8u"): {"pair_ic": [1.0]},
                ("tt", "12u"): {"crossover_mhz": [10.0], "settle_ns": [30.0, 30.0]},
                ("ss_hot_low", "12u"): {"pair_ic": [1.0]},
                ("ff_hot_high", "8u"): {"idd_ma": [5.0]},
                ("ff_hot_low", "12u"): {"idd_ma": [5.0]},
            }
        ),
        CORNERS,
    )
    assert verdict.feasible, verdict.reasons
    assert verdict.objective == 0.8


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_of_two_corners_in_either_order(worst_first):
    places = [("tt", "8u"), ("ff_hot_low", "8u")]
    values = [70.0, 75.0] if worst_first else [75.0, 70.0]
    verdict = judge(results({place: {"crossover_mhz": [value]} for place, value in zip(places, values)}), CORNERS)
    worst = verdict.worst["crossover"]
    assert worst.value == 70.0
    assert (worst.corner, worst.ibias) == places[values.index(70.0)]
    assert verdict.constraints[index("crossover")] == pytest.approx(10 / 80)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_current_and_objective_in_either_order(worst_first):
    values = [0.9, 0.95] if worst_first else [0.95, 0.9]
    places = [("ff_hot_high", "12u"), ("ff_cold_high", "12u")]
    verdict = judge(results({place: {"idd_ma": [value]} for place, value in zip(places, values)}), CORNERS)
    assert verdict.objective == 0.95
    assert verdict.worst["current"].corner == places[values.index(0.95)][0]


@pytest.mark.parametrize("lowest_first", [True, False])
def test_lowest_of_nine_gains(lowest_first):
    gains = [72.5] + [90.0 - k for k in range(8)]
    if not lowest_first:
        gains.reverse()
    verdict = judge(results({("ss_hot_low", "12u"): {"gain_db": gains}}), CORNERS)
    assert not verdict.feasible
    assert verdict.worst["gain"].value == 72.5
    assert (verdict.worst["gain"].corner, verdict.worst["gain"].ibias) == ("ss_hot_low", "12u")


@pytest.mark.parametrize("settle", [[18.6, 12.0], [12.0, 18.6]])
def test_largest_of_two_settling_times(settle):
    verdict = judge(results({("ss_cold_low", "8u"): {"settle_ns": settle}}), CORNERS)
    assert not verdict.feasible
    assert verdict.worst["settling"].value == 18.6


@pytest.mark.parametrize("levels", [[31.0] + [2.0] * 8, [2.0] * 8 + [31.0]])
def test_largest_common_mode_error_of_the_nine_levels(levels):
    verdict = judge(results({("ff_hot_low", "8u"): {"vocm_error_mv": levels}}), CORNERS)
    assert not verdict.feasible
    assert verdict.worst["output common mode"].value == 31.0


def infeasible_without_zero(verdict):
    assert not verdict.feasible
    assert verdict.objective >= PENALTY
    assert verdict.reasons


def test_missing_figure_makes_the_run_garbled():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("noise_uvrms"))
    runs = results()
    runs[("tt", "8u")] = parse(text)
    verdict = judge(runs, CORNERS)
    infeasible_without_zero(verdict)
    assert verdict.constraints[index("gain")] == VIOLATED
    assert verdict.constraints[index("crossover")] == VIOLATED
    assert "tt 8u: GarbledOutput: noise_uvrms printed 0 times, expected 1" in verdict.reasons


def test_wrong_count_of_gains_makes_the_run_garbled():
    verdict = judge(results({("ff_hot_high", "12u"): {"gain_db": [80.0] * 8}}), CORNERS)
    infeasible_without_zero(verdict)
    assert verdict.constraints[index("noise")] == VIOLATED
    assert verdict.objective == 0.8 + PENALTY


def test_run_error_makes_the_trial_infeasible():
    failed = RunError("ngspice exited 1")
    verdict = judge(results({("ff_cold_high", "8u"): failed, ("ff_cold_high", "12u"): failed}), CORNERS)
    infeasible_without_zero(verdict)
    assert verdict.constraints[index("current")] == VIOLATED
    assert verdict.constraints[index("noise")] == VIOLATED
    assert verdict.constraints[index("inversion")] <= 0
    assert verdict.worst["current"].value is None
    assert verdict.failed == (("ff_cold_high", "8u"), ("ff_cold_high", "12u"))
    assert any(reason == "ff_cold_high 8u: RunError: ngspice exited 1" for reason in verdict.reasons)


def test_missing_run_makes_the_trial_infeasible():
    runs = results()
    del runs[("ss_cold_low", "12u")]
    verdict = judge(runs, CORNERS)
    infeasible_without_zero(verdict)
    assert "ss_cold_low 12u: no output" in verdict.reasons
    assert verdict.constraints[index("tail margin")] == VIOLATED
    assert verdict.objective == 0.8 + PENALTY


def test_run_over_the_point_limit_is_infeasible():
    assert judge(results({("ss_hot_low", "8u"): {"tran_points": [200000.0]}}), CORNERS).feasible
    verdict = judge(results({("ss_hot_low", "8u"): {"tran_points": [200001.0]}}), CORNERS)
    infeasible_without_zero(verdict)
    assert verdict.constraints[index("inversion")] == VIOLATED
    assert "ss_hot_low 8u: over the limit, 200001 transient points of 200000" in verdict.reasons


def test_non_positive_beta_leaves_the_run_without_figures():
    verdict = judge(results({("tt", "12u"): {"beta": [0.0]}}), CORNERS)
    infeasible_without_zero(verdict)
    assert "tt 12u: beta 0 is not positive" in verdict.reasons


def test_objective_is_never_zero_when_every_run_failed():
    failed = RunError("no output")
    verdict = judge({(corner.name, ibias): failed for corner in CORNERS for ibias in BIASES}, CORNERS)
    assert not verdict.feasible
    assert verdict.objective == PENALTY
    assert verdict.constraints == (VIOLATED,) * len(CONSTRAINTS)


def test_table_names_only_known_corners_and_figures():
    for constraint in CONSTRAINTS:
        assert constraint.figure in figures.BY_NAME
        assert figures.places(constraint, CORNERS)
    assert figures.places(CONSTRAINTS[index("current")], CORNERS) == [("ff_hot_high", "12u"), ("ff_cold_high", "12u")]
    assert CONSTRAINTS[index("gain")].rule == "lowest gain_db >= max(73, 20 log10(1/(0.001 beta)))"
    assert CONSTRAINTS[index("output common mode")].rule == "largest vocm_error_mv <= 30"
    with pytest.raises(ValueError, match="not study corners"):
        figures.places(CONSTRAINTS[index("inversion")], CORNERS[:2])
