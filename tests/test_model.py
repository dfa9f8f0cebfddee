"""Calibration model: Table 1 against equations (3) and (4), corrections, estimator, bad input"""

import itertools

import numpy as np
import pytest

from north_shuffle.model import (
    STATES,
    TABLE1,
    Estimator,
    ModelError,
    deltas,
    epsilons,
    exact_correction,
    feedback_error,
    flash,
    gammas,
    linear_correction,
    linearised_error,
    residue,
    roles,
    routed,
    thermometer_to_abc,
    weighted_error,
)

CODES = np.array(list(itertools.product((-1, 0, 1), repeat=3)))
ALL_CODES = np.repeat(CODES, len(STATES), axis=0)
ALL_STATES = np.tile(np.array(STATES), (len(CODES), 1))
IDENTITY_LIMIT = 1e-12


def draw(seed, sigma=1e-2):
    eps = np.random.default_rng(seed).normal(0, sigma, 4)
    return eps - eps.mean()


def relative(x, y):
    scale = np.maximum(np.abs(x), np.abs(y))
    return np.divide(np.abs(x - y), scale, out=np.zeros_like(scale), where=scale > 0)


# Table 1


def test_table_holds_eight_states_of_four_distinct_capacitors():
    assert sorted(TABLE1) == sorted(itertools.product((-1, 1), repeat=3))
    for physical in TABLE1.values():
        assert sorted(physical) == [1, 2, 3, 4]
    assert roles(-1, 1, -1) == (3, 1, 4, 2)


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5, 6])
def test_identity_table_against_equations(seed):
    eps = draw(seed)
    d = deltas(eps)
    weighted, feedback = routed(eps, ALL_CODES, ALL_STATES)
    for name, direct, equation in (
        ("(3)", weighted, weighted_error(d, ALL_CODES, ALL_STATES)),
        ("(4)", feedback, feedback_error(d, ALL_STATES)),
    ):
        error = relative(direct, equation)
        worst = int(np.argmax(error))
        print(f"\nseed {seed}, equation {name}: worst relative error {error[worst]:.1e} over {len(error)} cases")
        assert error[worst] <= IDENTITY_LIMIT, (
            f"Table 1 disagrees with equations (3) and (4): equation {name} at P {ALL_STATES[worst].tolist()}, "
            f"code {ALL_CODES[worst].tolist()}, relative error {error[worst]:.2e}"
        )


def test_identity_routes_each_role():
    eps = np.array([0.4, 0.3, -0.2, -0.5])
    weighted, feedback = routed(eps, [[1, 0, -1]], [[1, -1, 1]])
    assert weighted[0] == pytest.approx(0.4 - 0.3)
    assert feedback[0] == pytest.approx(-0.5)


def test_identity_catches_an_exchanged_entry(monkeypatch):
    monkeypatch.setitem(TABLE1, (1, -1, 1), (1, 3, 4, 2))
    eps = draw(1)
    _, feedback = routed(eps, ALL_CODES, ALL_STATES)
    assert relative(feedback, feedback_error(deltas(eps), ALL_STATES)).max() > 0.1


# Equations (2) to (5)


def test_deltas_and_gammas_hand_calculation():
    assert deltas([0.4, 0.3, -0.2, -0.5]) == pytest.approx([1.4, 0.1, 0.3])
    assert gammas([1, 0, -1]).tolist() == [[0, 2, 2, 2]]
    assert gammas([[-1, 1, 1]]).tolist() == [[1, -3, -3, -1]]


def test_epsilons_from_capacitances():
    eps = epsilons([1.01, 0.99, 1.0, 1.0])
    assert eps == pytest.approx([0.01, -0.01, 0, 0])
    assert abs(eps.sum()) < 1e-15


def test_residue_from_equation_one_hand_calculation():
    # C1..C4 = 1.1, 0.9, 1.0, 1.0 (eps 0.1, -0.1, 0, 0); P (-1, -1, -1): Ca C3, Cb C2, Cc C4, Cf C1
    # VIN = 0.55 VREF, code (1, 1, 0): Vres = (4 x 0.55 - 1.0 - 0.9) / 1.1
    eps = [0.1, -0.1, 0.0, 0.0]
    vres = residue(eps, [1, 1, 0], [-1, -1, -1], [4 * 0.55 - 2])
    assert vres[0] == pytest.approx((2.2 - 1.9) / 1.1, rel=1e-12)


def test_exact_correction_recovers_ge():
    eps = draw(7, sigma=1e-3)
    d = deltas(eps)
    ge = np.linspace(-0.9, 0.9, len(ALL_CODES))
    vres = residue(eps, ALL_CODES, ALL_STATES, ge)

    exact = np.abs(exact_correction(vres, d, ALL_CODES, ALL_STATES) - ge).max()
    linear = np.abs(linear_correction(vres, d, ALL_CODES, ALL_STATES) - ge).max()
    print(f"\nworst |G E error|: exact {exact:.2e}, linearised {linear:.2e}, largest eps^2 {np.abs(eps).max() ** 2:.2e}")

    assert exact <= 1e-12
    assert 1e-8 < linear < 1e-5


def test_linearised_error_is_second_order():
    ge = np.linspace(-0.9, 0.9, len(ALL_CODES))
    worst = []
    for scale in (1, 0.5, 0.1):
        eps = draw(7, sigma=1e-2) * scale
        d = deltas(eps)
        vres = residue(eps, ALL_CODES, ALL_STATES, ge)
        error = linear_correction(vres, d, ALL_CODES, ALL_STATES) - ge
        weighted, feedback = weighted_error(d, ALL_CODES, ALL_STATES), feedback_error(d, ALL_STATES)

        # G E~ - G E = (Vres ef^2 + S ef) / (1 - ef), from G E = Vres (1 + ef) + S
        assert error == pytest.approx((vres * feedback**2 + weighted * feedback) / (1 - feedback), rel=1e-6, abs=1e-18)
        worst.append(np.abs(error).max())
    print(f"\nworst linearised error at eps x 1, 0.5, 0.1: {', '.join(f'{w:.2e}' for w in worst)}")
    assert worst[0] / worst[1] == pytest.approx(4, rel=0.05)
    assert worst[0] / worst[2] == pytest.approx(100, rel=0.05)


def test_linearised_error_of_equation_five_hand_calculation():
    # Delta (0.2, 0, 0), P1 = +1, code (1, 0, 0): gamma1 = -1, so S = 0.05 and ef = -0.05
    d = [0.2, 0.0, 0.0]
    assert linearised_error(d, [1, 0, 0], [1, 1, 1], [0.5])[0] == pytest.approx(-(0.05 + 0.5 * -0.05))


# Thermometer map and flash


def test_thermometer_map_gives_the_code_sum():
    for level in range(7):
        t = [1] * level + [0] * (6 - level)
        a, b, c = thermometer_to_abc(t)[0]
        assert a + b + c == level - 3
        assert {a, b, c} <= {-1, 0, 1}
    assert thermometer_to_abc([1, 1, 1, 1, 0, 0]).tolist() == [[1, 0, 0]]
    assert thermometer_to_abc([True, False, False, False, False, False]).tolist() == [[0, -1, -1]]


def test_flash_thresholds_at_odd_eighths():
    below = flash([k / 8 - 1e-9 for k in (-5, -3, -1, 1, 3, 5)]).sum(axis=1)
    above = flash([k / 8 + 1e-9 for k in (-5, -3, -1, 1, 3, 5)]).sum(axis=1)
    assert below.tolist() == [0, 1, 2, 3, 4, 5]
    assert above.tolist() == [1, 2, 3, 4, 5, 6]


# Equation (6) against hand calculations


def test_estimator_hand_calculation_delta1_only():
    # eps (0.05, 0.05, -0.05, -0.05): Delta (0.2, 0, 0); code (1, 0, 0), G E = 0, all eight states.
    # With x = Delta1 / 4, Vres = -P1 x / (1 - P1 x); E{P1 Vres gamma1} = x / (1 - x^2),
    # E{gamma1 Vres} = x^2 / (1 - x^2), so (6) gives 4 x exactly.
    eps = [0.05, 0.05, -0.05, -0.05]
    states = np.array(STATES)
    codes = np.tile([1, 0, 0], (8, 1))
    estimator = Estimator()
    estimator.update(residue(eps, codes, states, np.zeros(8)), codes, states)
    assert estimator.deltas() == pytest.approx([0.2, 0.0, 0.0], rel=1e-12, abs=1e-15)


def test_estimator_hand_calculation_delta2_with_signal():
    # eps (0.05, -0.05, 0, 0): Delta (0, 0.1, 0); code (1, 0, 0), G E = g = 0.5, y = 0.05.
    # P1 = +1: Vres = g + y P2.  P1 = -1: Vres = g / (1 - y P2).
    # Delta2~ = 4 (y/2)(1 + g/(1 - y^2)) / (1 + (g/2)(1 + 1/(1 - y^2))) = 0.1000417537
    # Delta1~ = 2 g y^2/(1 - y^2) / (1 - (g/2)(1 + 1/(1 - y^2))) = 0.0050188206, a second-order leak
    eps = [0.05, -0.05, 0.0, 0.0]
    states = np.array(STATES)
    codes = np.tile([1, 0, 0], (8, 1))
    estimator = Estimator()
    estimator.update(residue(eps, codes, states, np.full(8, 0.5)), codes, states)
    found = estimator.deltas()
    assert found[1] == pytest.approx(0.1000417537, rel=1e-8)
    assert found[0] == pytest.approx(0.0050188206, rel=1e-7)
    assert found[2] == pytest.approx(0.0, abs=1e-15)


def test_estimator_accumulates_in_pieces():
    eps = draw(3, sigma=1e-3)
    rng = np.random.default_rng(3)
    codes = CODES[rng.integers(0, 27, 1000)]
    states = np.array(STATES)[rng.integers(0, 8, 1000)]
    vres = residue(eps, codes, states, rng.uniform(-0.5, 0.5, 1000))
    whole, pieces = Estimator(), Estimator()
    whole.update(vres, codes, states)
    pieces.update(vres[:300], codes[:300], states[:300])
    pieces.update(vres[300:], codes[300:], states[300:])
    assert pieces.deltas() == pytest.approx(whole.deltas(), rel=1e-12)


# Bad input


@pytest.mark.parametrize("p", [[0, 1, 1], [1, 2, -1], [1, 0.5, -1], [1, np.nan, 1], ["+", "-", "+"]])
def test_refuses_p_that_is_not_plus_or_minus_one(p):
    with pytest.raises(ModelError, match="P"):
        routed([0.0] * 4, [1, 0, 0], p)
    with pytest.raises(ModelError):
        roles(*p)


@pytest.mark.parametrize("code", [[2, 0, 0], [0, -2, 0], [0, 0, 0.5], [1, 1]])
def test_refuses_code_outside_minus_one_to_one(code):
    with pytest.raises(ModelError, match="codes"):
        gammas(code)


@pytest.mark.parametrize("t", [[1, 0, 1, 0, 0, 0], [0, 1, 1, 1, 1, 1], [1, 1, 1, 0, 0, 1]])
def test_refuses_thermometer_code_that_is_not_monotonic(t):
    with pytest.raises(ModelError, match="not monotonic"):
        thermometer_to_abc(t)


def test_refuses_thermometer_code_of_other_values():
    with pytest.raises(ModelError, match="thermometer"):
        thermometer_to_abc([2, 1, 1, 0, 0, 0])
    with pytest.raises(ModelError, match="6 columns"):
        thermometer_to_abc([1, 1, 0, 0, 0])


def test_epsilon_sum_limit_on_both_sides():
    deltas([0.5e-12, 0.0, 0.0, 0.0])
    with pytest.raises(ModelError, match="sum to"):
        deltas([2e-12, 0.0, 0.0, 0.0])
    with pytest.raises(ModelError, match="sum to"):
        deltas([0.01, 0.01, -0.01, 0.0])


@pytest.mark.parametrize("eps", [[0.0, 0.0, 0.0], [0.0] * 5, [np.nan, 0, 0, 0], ["a", "b", "c", "d"], None])
def test_refuses_garbled_epsilon(eps):
    with pytest.raises(ModelError):
        deltas(eps)


@pytest.mark.parametrize("vres", [["x"], [[0.1, 0.2]], [np.inf], None])
def test_refuses_garbled_residue(vres):
    with pytest.raises(ModelError):
        exact_correction(vres, [0.0] * 3, [1, 0, 0], [1, 1, 1])


def test_refuses_ragged_codes():
    with pytest.raises(ModelError):
        gammas([[1, 0, 0], [1, 0]])


def test_refuses_mismatched_lengths():
    eps = [0.0] * 4
    with pytest.raises(ModelError, match="differ in length"):
        routed(eps, [[1, 0, 0]] * 3, [[1, 1, 1]] * 2)
    with pytest.raises(ModelError, match="differ in length"):
        residue(eps, [[1, 0, 0]] * 3, [[1, 1, 1]] * 3, [0.1, 0.2])
    with pytest.raises(ModelError, match="differ in length"):
        exact_correction([0.1], [0.0] * 3, [[1, 0, 0]] * 2, [[1, 1, 1]] * 2)
    with pytest.raises(ModelError, match="differ in length"):
        Estimator().update([0.1, 0.2, 0.3], [[1, 0, 0]] * 3, [[1, 1, 1]] * 2)


def test_refuses_empty_and_blind_estimates():
    with pytest.raises(ModelError, match="no samples"):
        Estimator().deltas()
    zero = Estimator()
    zero.update([0.0, 0.0], [[0, 0, 0]] * 2, [[1, 1, 1], [-1, -1, -1]])
    with pytest.raises(ModelError, match="denominator"):
        zero.deltas()
    with pytest.raises(ModelError, match="no samples"):
        gammas(np.zeros((0, 3)))


@pytest.mark.parametrize("caps", [[1, 1, 1], [1, 1, 1, 0], [1, 1, 1, -1], [1, 1, np.inf, 1]])
def test_refuses_bad_capacitances(caps):
    with pytest.raises(ModelError, match="capacitances"):
        epsilons(caps)
