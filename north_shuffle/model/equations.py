"""Equations (2) to (6) of the calibration paper, vectorised over samples

Arrays of samples are one row per conversion: codes (a, b, c) and shuffle
states (P1, P2, P3) are N x 3, residues are length N. A single conversion
may be given as a flat triple. Residues are normalised to VREF.

Equation (4) carries the factor 1/G here. Our copy of Performances and
Limitations of a Technique for Background Calibration of Capacitor Mismatch
Errors in Pipelined A/D Converters (Section II) prints it without, and
Table 1 satisfies (4) only with it.
"""

import numpy as np

from .table import TABLE1, ModelError

G = 4
THRESHOLDS = tuple((2 * k - 7) / 8 for k in range(1, 7))
EPSILON_SUM_LIMIT = 1e-12


def _array(values, name, dtype=None):
    try:
        return np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise ModelError(f"{name} cannot be read as an array of numbers: {values!r}") from None


def _rows(values, width, name):
    array = _array(values, name)
    if array.ndim == 1 and array.shape[0] == width:
        array = array[np.newaxis, :]
    if array.ndim != 2 or array.shape[1] != width:
        raise ModelError(f"{name} must have {width} columns, got shape {array.shape}")
    if array.shape[0] == 0:
        raise ModelError(f"{name} holds no samples")
    return array


def _integers(array, allowed, name):
    if array.dtype == bool:
        array = array.astype(np.int64)
    if not np.issubdtype(array.dtype, np.number) or np.issubdtype(array.dtype, np.complexfloating):
        raise ModelError(f"{name} must be numbers, got {array.dtype}")
    good = np.zeros(array.shape, dtype=bool)
    for value in allowed:
        good |= array == value
    bad = ~good
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise ModelError(f"{name} row {row} is {array[row].tolist()}: each entry must be one of {list(allowed)}")
    return array.astype(np.int64)


def codes_array(codes):
    """Validated N x 3 array of (a, b, c), each -1, 0 or +1"""
    return _integers(_rows(codes, 3, "codes"), (-1, 0, 1), "codes")


def states_array(p):
    """Validated N x 3 array of (P1, P2, P3), each -1 or +1"""
    return _integers(_rows(p, 3, "P"), (-1, 1), "P")


def _samples(values, name):
    array = np.atleast_1d(_array(values, name, float))
    if array.ndim != 1:
        raise ModelError(f"{name} must be one value per sample, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ModelError(f"arrays differ in length: {listed}")


def _vector(values, length, name):
    array = _array(values, name, float)
    if array.shape != (length,):
        raise ModelError(f"{name} needs {length} values, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def epsilon_array(eps):
    """Validated relative errors of C1 to C4, which must sum to zero"""
    array = _vector(eps, 4, "epsilon")
    total = float(array.sum())
    if abs(total) > EPSILON_SUM_LIMIT:
        raise ModelError(f"epsilon values sum to {total:.3e}, not zero (limit {EPSILON_SUM_LIMIT:.0e})")
    return array


def delta_array(d):
    return _vector(d, 3, "Delta")


def epsilons(caps):
    """Relative errors from four capacitances, C_i = C_TOT (1 + eps_i) / G"""
    array = _vector(caps, 4, "capacitances")
    if (array <= 0).any():
        raise ModelError(f"capacitances must be positive, got {array.tolist()}")
    eps = array / array.mean() - 1
    return eps - eps.mean()


def deltas(eps):
    """Delta1 = e1 + e2 - e3 - e4, Delta2 = e1 - e2, Delta3 = e3 - e4"""
    e = epsilon_array(eps)
    return np.array([e[0] + e[1] - e[2] - e[3], e[0] - e[1], e[2] - e[3]])


def gammas(codes):
    """gamma1, gamma2 = gamma3, and gamma12 of each conversion, as an N x 4 array"""
    a, b, c = codes_array(codes).T
    return np.stack([-a + b - c, a - b - c, a - b - c, a + b - c], axis=1)


def thermometer_to_abc(t):
    """(a, b, c) from comparators ordered by threshold: a = t1 + t4 - 1, b = t2 + t5 - 1, c = t3 + t6 - 1"""
    therm = _integers(_rows(t, 6, "thermometer code"), (0, 1), "thermometer code")
    bubble = (np.diff(therm, axis=1) > 0).any(axis=1)
    if bubble.any():
        row = int(np.argmax(bubble))
        raise ModelError(f"thermometer code row {row} is {therm[row].tolist()}: not monotonic")
    return np.stack([therm[:, 0] + therm[:, 3] - 1, therm[:, 1] + therm[:, 4] - 1, therm[:, 2] + therm[:, 5] - 1], axis=1)


def flash(x):
    """Thermometer code t1 to t6 of the ideal flash for inputs x = VIN / VREF"""
    return (_samples(x, "input")[:, np.newaxis] > np.array(THRESHOLDS)).astype(np.int64)


def routed(eps, codes, p):
    """a ea + b eb + c ec and ef, with the roles taken from Table 1 directly"""
    e = epsilon_array(eps)
    code = codes_array(codes)
    state = states_array(p)
    _same_length(codes=code, P=state)

    lookup = np.zeros((2, 2, 2, 4), dtype=np.int64)
    for (p1, p2, p3), physical in TABLE1.items():
        lookup[(p1 + 1) // 2, (p2 + 1) // 2, (p3 + 1) // 2] = np.array(physical) - 1
    index = (state + 1) // 2
    role = lookup[index[:, 0], index[:, 1], index[:, 2]]

    weighted = (code * e[role[:, :3]]).sum(axis=1)
    return weighted, e[role[:, 3]]


def weighted_error(d, codes, p):
    """Equation (3): a ea + b eb + c ec from Delta1 to Delta3"""
    delta = delta_array(d)
    gamma = gammas(codes)
    state = states_array(p)
    _same_length(codes=gamma, P=state)
    p1, p2, p3 = state.T
    total = (state * delta * gamma[:, :3]).sum(axis=1)
    total = total + p1 * p2 * delta[1] * gamma[:, 3] - p1 * p3 * delta[2] * gamma[:, 3]
    return -total / G


def feedback_error(d, p):
    """Equation (4), with the factor 1/G: ef from Delta1 to Delta3"""
    delta = delta_array(d)
    state = states_array(p)
    p1, p2, p3 = state.T
    return -((state * delta).sum(axis=1) - p1 * p2 * delta[1] + p1 * p3 * delta[2]) / G


def residue(eps, codes, p, ge):
    """Equation (2): normalised residue from epsilon values, codes, P and G E"""
    target = _samples(ge, "G E")
    weighted, feedback = routed(eps, codes, p)
    _same_length(codes=weighted, **{"G E": target})
    return (target - weighted) / (1 + feedback)


def _corrections(vres, d, codes, p):
    value = _samples(vres, "residue")
    weighted = weighted_error(d, codes, p)
    feedback = feedback_error(d, p)
    _same_length(residue=value, codes=weighted, P=feedback)
    return value, weighted, feedback


def exact_correction(vres, d, codes, p):
    """G E from the residue by (2), with (3) and (4): no term neglected"""
    value, weighted, feedback = _corrections(vres, d, codes, p)
    return value * (1 + feedback) + weighted


def linearised_error(d, codes, p, ge):
    """Equation (5): the linearised mismatch error, -(a ea + b eb + c ec + G E ef)"""
    target = _samples(ge, "G E")
    weighted = weighted_error(d, codes, p)
    _same_length(codes=weighted, **{"G E": target})
    return -(weighted + target * feedback_error(d, p))


def linear_correction(vres, d, codes, p):
    """G E estimated as the residue minus (5)

    Equation (5) holds the G E that is sought. We take the estimate that
    satisfies G E = Vres - delta(G E), which leaves an error of order
    epsilon squared. Putting Vres itself in place of G E happens to give (2)
    exactly, so it is not the linearised form.
    """
    value, weighted, feedback = _corrections(vres, d, codes, p)
    return (value + weighted) / (1 - feedback)


class Estimator:
    """Running sums of equation (6) for Delta1 to Delta3"""

    def __init__(self):
        self.count = 0
        self.correlation = np.zeros(3)
        self.gamma_power = np.zeros(3)
        self.gamma_residue = np.zeros(3)

    def update(self, vres, codes, p):
        value = _samples(vres, "residue")
        gamma = gammas(codes)[:, :3].astype(float)
        state = states_array(p)
        _same_length(residue=value, codes=gamma, P=state)

        self.count += len(value)
        self.correlation += np.einsum("i,ij->j", value, state * gamma)
        self.gamma_power += np.einsum("ij,ij->j", gamma, gamma)
        self.gamma_residue += np.einsum("i,ij->j", value, gamma)

    def deltas(self):
        if self.count == 0:
            raise ModelError("the estimator has seen no samples")
        denominator = self.gamma_power + self.gamma_residue
        if (denominator == 0).any():
            raise ModelError(f"the denominator of (6) is zero for Delta {np.flatnonzero(denominator == 0) + 1}")
        return G * self.correlation / denominator
