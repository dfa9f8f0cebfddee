"""Calibration model: Table 1 and equations (2) to (6) of the calibration paper"""

from .equations import (
    G,
    Estimator,
    deltas,
    epsilons,
    exact_correction,
    feedback_error,
    flash,
    gammas,
    linear_correction,
    linearised_error,
    residue,
    routed,
    thermometer_to_abc,
    weighted_error,
)
from .table import CAPACITORS, ROLES, STATES, TABLE1, ModelError, roles

__all__ = [
    "CAPACITORS",
    "Estimator",
    "G",
    "ModelError",
    "ROLES",
    "STATES",
    "TABLE1",
    "deltas",
    "epsilons",
    "exact_correction",
    "feedback_error",
    "flash",
    "gammas",
    "linear_correction",
    "linearised_error",
    "residue",
    "roles",
    "routed",
    "thermometer_to_abc",
    "weighted_error",
]
