"""Figures of the op-amp's ngspice runs, and the judging of one trial"""

import math
import re
from dataclasses import dataclass


class GarbledOutput(ValueError):
    """A figure line without one finite number, or a figure printed the wrong number of times"""


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    count: int = 1
    pick: str = "once"
    biases: tuple[str, ...] = ("8u", "12u")


FIGURES = (
    Figure("idd_ma", "mA"),
    Figure("vocm_v", "V"),
    Figure("gain_db", "dB", 9, "lowest"),
    Figure("beta", ""),
    Figure("cin_ff", "fF"),
    Figure("crossover_mhz", "MHz"),
    Figure("pm_deg", "deg"),
    Figure("settle_ns", "ns", 2, "largest", ("8u",)),
    Figure("noise_uvrms", "uVrms"),
    Figure("vocm_error_mv", "mV", 9, "largest"),
    Figure("alpha", ""),
    Figure("delta", ""),
    Figure("pair_margin_v", "V"),
    Figure("tail_margin_v", "V"),
    Figure("pair_ic", ""),
    Figure("tran_points", "", biases=("8u",)),
)
BY_NAME = {figure.name: figure for figure in FIGURES}
TRAN_POINTS = 200_000


@dataclass(frozen=True)
class Constraint:
    name: str
    figure: str
    sense: str
    limit: float
    biases: tuple[str, ...]
    corners: tuple[str, ...] = ()
    vdd: float | None = None
    error: float | None = None

    @property
    def rule(self):
        pick = BY_NAME[self.figure].pick
        figure = self.figure if pick == "once" else f"{pick} {self.figure}"
        if self.error is not None:
            return f"{figure} {self.sense} max({self.limit:g}, 20 log10(1/({self.error:g} beta)))"
        return f"{figure} {self.sense} {self.limit:g}"

    @property
    def where(self):
        if self.corners:
            return " ".join(self.corners)
        if self.vdd is not None:
            return f"vdd {self.vdd:g} V"
        return "all"


@dataclass(frozen=True)
class Objective:
    figure: str
    biases: tuple[str, ...]
    vdd: float
    corners: tuple[str, ...] = ()
    name: str = "objective"

    @property
    def rule(self):
        return f"minimise the largest {self.figure} at {' '.join(self.biases)} over the {self.vdd:g} V corners"


# Empty corners means every study corner; vdd keeps only the study corners at that supply.
CONSTRAINTS = (
    Constraint("gain", "gain_db", ">=", 73.0, ("8u", "12u"), error=0.001),
    Constraint("crossover", "crossover_mhz", ">=", 80.0, ("8u",)),
    Constraint("phase margin", "pm_deg", ">=", 65.0, ("8u", "12u")),
    Constraint("settling", "settle_ns", "<=", 18.5, ("8u",)),
    Constraint("current", "idd_ma", "<=", 1.0, ("12u",), vdd=1.5),
    Constraint("noise", "noise_uvrms", "<=", 142.0, ("8u", "12u")),
    Constraint("pair margin", "pair_margin_v", ">=", 0.1, ("8u", "12u")),
    Constraint("tail margin", "tail_margin_v", ">=", 0.1, ("8u", "12u")),
    Constraint("inversion", "pair_ic", ">=", 3.0, ("8u",), ("ss_hot_low",)),
    Constraint("output common mode", "vocm_error_mv", "<=", 30.0, ("8u", "12u")),
)
OBJECTIVE = Objective("idd_ma", ("12u",), 1.5)

VIOLATED = 1e3
PENALTY = 1e3

# ngspice prints six or seven digits, so a violation this small is rounding in the
# difference (0.58 - 0.55 is 0.03 + 3e-17) and counts as met.
ROUNDING = 1e-12

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


@dataclass(frozen=True)
class Worst:
    constraint: str
    violation: float
    value: float | None
    limit: float | None
    corner: str
    ibias: str


@dataclass
class Verdict:
    feasible: bool
    objective: float
    constraints: tuple[float, ...]
    worst: dict[str, Worst]
    reasons: list[str]
    failed: tuple[tuple[str, str], ...] = ()


class StoredFailure(Exception):
    """A failed run read back from storage, its message already naming the error"""


def parse(text, names=BY_NAME):
    """Every `name = number` line of a figure name, in order of appearance

    Lines of other names, and lines of no name, are ngspice's own noise.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match or match[1].lower() not in names:
            continue
        name, value = match[1].lower(), match[2].strip()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise GarbledOutput(f"line {number} {line.strip()!r}: {name} is not a finite number")
        found.setdefault(name, []).append(float(value))
    return found


def collapse(parsed, ibias="8u"):
    """The one figure of each name, after checking how many times it was printed

    The settling deck runs at 8 uA only, so its figures are required there alone.
    """
    figures = {}
    for figure in FIGURES:
        if ibias not in figure.biases:
            continue
        values = parsed.get(figure.name, [])
        if len(values) != figure.count:
            raise GarbledOutput(f"{figure.name} printed {len(values)} times, expected {figure.count}")
        if figure.pick == "lowest":
            figures[figure.name] = min(values)
        elif figure.pick == "largest":
            figures[figure.name] = max(values)
        else:
            figures[figure.name] = values[0]
    return figures


def describe(error):
    if isinstance(error, StoredFailure):
        return str(error)
    return f"{type(error).__name__}: {error}"


def places(item, corners):
    """The (corner, ibias) runs that judge a constraint or the objective, in study order"""
    names = [corner.name for corner in corners]
    unknown = [name for name in item.corners if name not in names]
    if unknown:
        raise ValueError(f"{item.name}: corners {', '.join(unknown)} are not study corners")
    chosen = [
        corner.name
        for corner in corners
        if (not item.corners or corner.name in item.corners)
        and (item.vdd is None or abs(corner.vdd - item.vdd) < 1e-9)
    ]
    if not chosen:
        raise ValueError(f"{item.name}: no study corner")
    return [(name, ibias) for name in chosen for ibias in item.biases]


def limit_of(constraint, figures):
    if constraint.error is None:
        return constraint.limit
    return max(constraint.limit, 20 * math.log10(1 / (constraint.error * figures["beta"])))


def violation_of(constraint, value, limit):
    """Limit violation in the figure's unit over the limit; at most zero where met"""
    miss = limit - value if constraint.sense == ">=" else value - limit
    violation = miss / abs(limit)
    return 0.0 if abs(violation) < ROUNDING else violation


def check_run(outcome, ibias="8u"):
    """Figures of one run, or why it has none"""
    if outcome is None:
        return None, "no output"
    if isinstance(outcome, BaseException):
        return None, describe(outcome)
    try:
        figures = collapse(outcome, ibias)
    except GarbledOutput as error:
        return None, describe(error)
    if figures.get("tran_points", 0) > TRAN_POINTS:
        return None, f"over the limit, {figures['tran_points']:.0f} transient points of {TRAN_POINTS}"
    if figures["beta"] <= 0:
        return None, f"beta {figures['beta']:g} is not positive"
    return figures, None


def judge(results, corners=None):
    """Verdict of one trial from results {(corner name, ibias): parsed figures or the run's error}"""
    if corners is None:
        from .corners import STUDY as corners

    # runs the table needs
    needed = []
    for item in CONSTRAINTS + (OBJECTIVE,):
        needed += [place for place in places(item, corners) if place not in needed]

    runs, bad, reasons = {}, {}, []
    for place in needed:
        figures, why = check_run(results.get(place), place[1])
        if why:
            bad[place] = why
            reasons.append(f"{place[0]} {place[1]}: {why}")
        else:
            runs[place] = figures

    # each constraint at its hardest run
    vector, worst = [], {}
    for constraint in CONSTRAINTS:
        where = places(constraint, corners)
        failed = [place for place in where if place in bad]
        if failed:
            corner, ibias = failed[0]
            worst[constraint.name] = Worst(constraint.name, VIOLATED, None, None, corner, ibias)
            vector.append(VIOLATED)
            reasons.append(f"{constraint.name} not judged: {corner} {ibias} has no figures")
            continue

        hardest = None
        for corner, ibias in where:
            figures = runs[(corner, ibias)]
            value = figures[constraint.figure]
            limit = limit_of(constraint, figures)
            violation = violation_of(constraint, value, limit)
            if hardest is None or violation > hardest.violation:
                hardest = Worst(constraint.name, violation, value, limit, corner, ibias)
        worst[constraint.name] = hardest
        vector.append(hardest.violation)
        if hardest.violation > 0:
            unit = BY_NAME[constraint.figure].unit
            reasons.append(
                f"{constraint.name}: {constraint.figure} {hardest.value:g} {unit} at {hardest.corner} {hardest.ibias},"
                f" rule {constraint.rule}" + (f" with limit {hardest.limit:.4g}" if constraint.error else "")
            )

    # objective, past every measured one where a run failed
    if bad:
        seen = [figures[OBJECTIVE.figure] for figures in runs.values()]
        objective = max(seen, default=0.0) + PENALTY
    else:
        objective = max(runs[place][OBJECTIVE.figure] for place in places(OBJECTIVE, corners))

    feasible = not bad and all(value <= 0 for value in vector)
    return Verdict(feasible, objective, tuple(vector), worst, reasons, tuple(bad))
