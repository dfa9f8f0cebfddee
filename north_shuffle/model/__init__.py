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
from .extraction import Extraction, ExtractionError, kit_parameters, mim_capacitance_ff, unit_weights
from .table import CAPACITORS, ROLES, STATES, TABLE1, ModelError, roles

__all__ = [
    "CAPACITORS",
    "Estimator",
    "Extraction",
    "ExtractionError",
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
    "kit_parameters",
    "linear_correction",
    "linearised_error",
    "mim_capacitance_ff",
    "residue",
    "roles",
    "routed",
    "thermometer_to_abc",
    "unit_weights",
    "weighted_error",
]
