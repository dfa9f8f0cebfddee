"""Table 1 of the calibration paper: which capacitor plays each role in each shuffle state

The model reads the table from here, and the shuffler's schematic and layout
generator are to read it from here too. Capacitors are numbered 1 to 4 as in the paper.
"""


class ModelError(ValueError):
    """Input the calibration model cannot take"""


CAPACITORS = (1, 2, 3, 4)
ROLES = ("a", "b", "c", "f")

# (P1, P2, P3): (Ca, Cb, Cc, Cf)
TABLE1 = {
    (-1, -1, -1): (3, 2, 4, 1),
    (-1, -1, +1): (4, 2, 3, 1),
    (-1, +1, -1): (3, 1, 4, 2),
    (-1, +1, +1): (4, 1, 3, 2),
    (+1, -1, -1): (1, 4, 2, 3),
    (+1, -1, +1): (1, 3, 2, 4),
    (+1, +1, -1): (2, 4, 1, 3),
    (+1, +1, +1): (2, 3, 1, 4),
}

STATES = tuple(TABLE1)


def roles(p1, p2, p3):
    """Physical capacitors (Ca, Cb, Cc, Cf) for one shuffle state"""
    try:
        return TABLE1[(int(p1), int(p2), int(p3))]
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"no shuffle state ({p1}, {p2}, {p3}): each P must be -1 or +1") from None
