"""Noise budget of the stage and the input pair's gm floor it sets"""

import argparse
import math
import numbers
import sys
from pathlib import Path
from typing import NamedTuple

from .extraction import kit_parameters
from .table import ModelError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# what we take as sane for the hold-phase noise factor alpha and the crossover factor delta
ALPHA = (0.5, 20.0)
DELTA = (0.05, 1.0)
COMPENSATIONS = ("mos", "mim")

ITERATIONS = 2000
TOLERANCE = 1e-12

# the plan's budget lines
TOTAL = 142e-6
SWITCHES = 19e-6
CROSSOVER_FREQUENCY = 80e6
PARASITIC = 190e-15
INPUT_CAPACITANCE = 0.34e-12
UNITS = (350e-15, 525e-15, 700e-15, 1050e-15)

# side (um) of the square sub-unit that capdac draws, whose edge bias moves with the corner too
SIDE = 9.19


class BudgetError(ModelError):
    """A budget with no room left, or input the budget cannot take"""


class Judging(NamedTuple):
    name: str
    capacitors: str
    celsius: float

    @property
    def kelvin(self):
        return self.celsius + ZERO_CELSIUS


# noise judged with the smallest capacitors, crossover with the largest
NOISE = Judging("ff_hot_high", "low", 125.0)
CROSSOVER = Judging("ss_hot_low", "high", 125.0)


class Point(NamedTuple):
    unit_noise: float
    unit_crossover: float
    input_capacitance: float
    beta_noise: float
    beta_crossover: float
    sampled: float
    hold: float
    gm_floor: float


def quantity(value, name, zero=False, low=None, high=None):
    """value as a float, or a plain ValueError naming what is wrong with it"""
    if value is None:
        raise BudgetError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BudgetError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise BudgetError(f"{name} is {value}, not a finite number")
    if value < 0 or (value == 0 and not zero):
        raise BudgetError(f"{name} is {value:g}, and it must be {'at least zero' if zero else 'positive'}")
    if low is not None and not low <= value <= high:
        raise BudgetError(f"{name} is {value:g}, outside the sane range {low:g} to {high:g}")
    return value


def density_ratio(capacitors):
    """The kit's MIM density at a capacitor corner over its nominal density"""
    return kit_parameters(capacitors)["sw_cap_mim_ca"] / kit_parameters("nom")["sw_cap_mim_ca"]


def sub_unit_ratio(capacitors, side=SIDE):
    """A square sub-unit of side um at a capacitor corner over its nominal value, edge bias included"""
    side = quantity(side, "sub-unit side")

    def value(corner):
        parameters = kit_parameters(corner)
        return parameters["sw_cap_mim_ca"] * (side + parameters["sw_cap_mim_dw"] * 1e6) ** 2

    return value(capacitors) / value("nom")


def unit_at(unit, judging):
    """A unit of sub-units drawn as capdac draws them, unit (F) at nominal, at a judging corner"""
    return quantity(unit, "unit") * sub_unit_ratio(judging.capacitors)


def compensation_ratio(compensation):
    """Cc at the crossover corner over Cc at the noise corner: a MIM follows the corners, a MOS does not.
    A Cc of some hundred fF is large enough to leave its edge bias out."""
    if compensation not in COMPENSATIONS:
        raise BudgetError(f"compensation is {compensation!r}: it must be mos or mim")
    if compensation == "mos":
        return 1.0
    return density_ratio(CROSSOVER.capacitors) / density_ratio(NOISE.capacitors)


def summing_node(unit, parasitic, input_capacitance):
    """4 Cu + Cpar + Cin"""
    return 4 * quantity(unit, "unit") + quantity(parasitic, "parasitic", zero=True) + quantity(
        input_capacitance, "input capacitance", zero=True)


def feedback_factor(unit, parasitic, input_capacitance):
    """beta = Cu / (4 Cu + Cpar + Cin)"""
    return unit / summing_node(unit, parasitic, input_capacitance)


def sampled_noise(unit, parasitic, input_capacitance, kelvin):
    """Input-referred sampled noise (Vrms), 2 k T (4 Cu + Cpar + Cin) / (4 Cu)^2 in power"""
    total = summing_node(unit, parasitic, input_capacitance)
    return math.sqrt(2 * BOLTZMANN * quantity(kelvin, "temperature") * total) / (4 * unit)


def hold_allowance(total, sampled, switches):
    """The hold-phase noise left (Vrms) when the sampled part and the switches are taken from the total"""
    total = quantity(total, "total noise")
    sampled = quantity(sampled, "sampled noise", zero=True)
    switches = quantity(switches, "switch noise", zero=True)
    left = total**2 - sampled**2 - switches**2
    if left <= 0:
        raise BudgetError(
            f"no hold-phase noise left: sampled {sampled * 1e6:.1f} uVrms and switches {switches * 1e6:.1f} uVrms "
            f"already take the total of {total * 1e6:.1f} uVrms")
    return math.sqrt(left)


def gm_floor(alpha, delta, crossover, hold, beta_noise, beta_crossover, kelvin, compensation="mos"):
    """Least gm1 (S) for the crossover at the crossover corner with Cc sized for the hold noise at the noise corner:
    (alpha / delta) 2 k T 2 pi fc (Cc_c / Cc_n) / (16 beta_n beta_c vhold^2)"""
    alpha = quantity(alpha, "alpha", low=ALPHA[0], high=ALPHA[1])
    delta = quantity(delta, "delta", low=DELTA[0], high=DELTA[1])
    crossover = quantity(crossover, "crossover frequency")
    hold = quantity(hold, "hold-phase noise")
    beta_noise = quantity(beta_noise, "beta at the noise corner", low=0, high=1)
    beta_crossover = quantity(beta_crossover, "beta at the crossover corner", low=0, high=1)
    kelvin = quantity(kelvin, "temperature")
    ratio = compensation_ratio(compensation)
    return (alpha / delta) * 2 * BOLTZMANN * kelvin * 2 * math.pi * crossover * ratio / (
        16 * beta_noise * beta_crossover * hold**2)


def meets_floor(gm, floor):
    """Whether an input pair's gm1 is at least the floor"""
    return quantity(gm, "gm1") >= quantity(floor, "gm1 floor")


def budget(unit, parasitic, input_capacitance, alpha, delta, crossover=CROSSOVER_FREQUENCY, total=TOTAL,
           switches=SWITCHES, compensation="mos"):
    """The budget's point for a unit drawn as unit (F, nominal) and a fixed Cin"""
    return at_corners(unit_at(unit, NOISE), unit_at(unit, CROSSOVER), parasitic, input_capacitance, alpha, delta,
                      crossover, total, switches, compensation)


def at_corners(unit_noise, unit_crossover, parasitic, input_capacitance, alpha, delta, crossover, total, switches,
               compensation):
    # Cpar is wiring and junctions, so it stays put at both corners like Cin
    beta_noise = feedback_factor(unit_noise, parasitic, input_capacitance)
    beta_crossover = feedback_factor(unit_crossover, parasitic, input_capacitance)
    sampled = sampled_noise(unit_noise, parasitic, input_capacitance, NOISE.kelvin)
    hold = hold_allowance(total, sampled, switches)
    floor = gm_floor(alpha, delta, crossover, hold, beta_noise, beta_crossover, NOISE.kelvin, compensation)
    return Point(unit_noise, unit_crossover, float(input_capacitance), beta_noise, beta_crossover, sampled, hold,
                 floor)


def input_capacitance_limit(unit, parasitic, total=TOTAL, switches=SWITCHES):
    """The Cin (F) at which the sampled noise at the noise corner leaves no hold-phase noise"""
    unit_noise = unit_at(unit, NOISE)
    room = quantity(total, "total noise")**2 - quantity(switches, "switch noise", zero=True)**2
    return room * (4 * unit_noise)**2 / (2 * BOLTZMANN * NOISE.kelvin) - 4 * unit_noise - quantity(
        parasitic, "parasitic", zero=True)


def self_consistent(unit, parasitic, transit, alpha, delta, crossover=CROSSOVER_FREQUENCY, total=TOTAL,
                    switches=SWITCHES, compensation="mos", iterations=ITERATIONS):
    """The budget's point where Cin = gm1 / (2 pi fT), iterated from Cin = 0 a fixed number of times"""
    transit = quantity(transit, "fT")
    if isinstance(iterations, bool) or not isinstance(iterations, int) or iterations < 1:
        raise BudgetError(f"iterations is {iterations!r}, and it must be a positive whole number")
    units = unit_at(unit, NOISE), unit_at(unit, CROSSOVER)

    # from Cin = 0 the iteration rises to the least fixed point, if there is one
    input_capacitance = 0.0
    for _ in range(iterations):
        try:
            point = at_corners(*units, parasitic, input_capacitance, alpha, delta, crossover, total, switches,
                               compensation)
        except BudgetError:
            if input_capacitance == 0:
                raise
            limit = input_capacitance_limit(unit, parasitic, total, switches)
            raise BudgetError(f"no self-consistent point at fT {transit / 1e9:g} GHz: Cin = gm1 / (2 pi fT) rises "
                              f"past {limit * 1e12:.3g} pF, where no hold-phase noise is left") from None
        following = point.gm_floor / (2 * math.pi * transit)
        if abs(following - input_capacitance) <= TOLERANCE * following:
            return point
        input_capacitance = following
    raise BudgetError(f"no self-consistent point at fT {transit / 1e9:g} GHz within {iterations} iterations: "
                      f"Cin still rising at {input_capacitance * 1e12:.3f} pF")


def table(units, parasitic, input_capacitance, crossover, total, switches, transits, ratios):
    """The CLI's text: each unit at a fixed Cin, then the self-consistent points"""
    lines = [
        f"noise at {NOISE.name} ({NOISE.capacitors} capacitors, {NOISE.celsius:g} C), crossover at {CROSSOVER.name} "
        f"({CROSSOVER.capacitors} capacitors, {CROSSOVER.celsius:g} C)",
        f"Cpar {parasitic * 1e15:g} fF, fc {crossover / 1e6:g} MHz, total {total * 1e6:g} uVrms, "
        f"switches {switches * 1e6:g} uVrms",
        "",
        f"fixed Cin {input_capacitance * 1e12:g} pF, gm1 floor per unit alpha/delta, "
        "Cin max where no hold noise is left",
        f"{'unit':>8} {'Cu ff':>8} {'Cu ss':>8} {'beta ff':>8} {'beta ss':>8} {'sampled':>8} {'vhold':>8} "
        f"{'MOS Cc':>8} {'MIM Cc':>8} {'Cin max':>8}",
        f"{'fF':>8} {'fF':>8} {'fF':>8} {'':>8} {'':>8} {'uVrms':>8} {'uVrms':>8} {'mS':>8} {'mS':>8} {'pF':>8}",
    ]
    for unit in units:
        try:
            mos, mim = (budget(unit, parasitic, input_capacitance, 1.0, 1.0, crossover, total, switches, kind)
                        for kind in COMPENSATIONS)
        except BudgetError as error:
            lines.append(f"{unit * 1e15:8.0f}  {error}")
            continue
        limit = input_capacitance_limit(unit, parasitic, total, switches)
        lines.append(f"{unit * 1e15:8.0f} {mos.unit_noise * 1e15:8.1f} {mos.unit_crossover * 1e15:8.1f} "
                     f"{mos.beta_noise:8.4f} {mos.beta_crossover:8.4f} {mos.sampled * 1e6:8.1f} "
                     f"{mos.hold * 1e6:8.1f} {mos.gm_floor * 1e3:8.3f} {mim.gm_floor * 1e3:8.3f} {limit * 1e12:8.3f}")

    for transit in transits:
        for ratio in ratios:
            lines += [
                "",
                f"self-consistent, Cin = gm1 / (2 pi fT), fT {transit / 1e9:g} GHz, alpha/delta {ratio:g}",
                f"{'unit':>8} {'Cc':>4} {'Cin':>8} {'beta ff':>8} {'beta ss':>8} {'sampled':>8} {'vhold':>8} "
                f"{'gm1':>8}",
                f"{'fF':>8} {'':>4} {'pF':>8} {'':>8} {'':>8} {'uVrms':>8} {'uVrms':>8} {'mS':>8}",
            ]
            for unit in units:
                for kind in COMPENSATIONS:
                    start = f"{unit * 1e15:8.0f} {kind.upper():>4}"
                    try:
                        point = self_consistent(unit, parasitic, transit, ratio, 1.0, crossover, total, switches,
                                                kind)
                    except BudgetError as error:
                        lines.append(f"{start}  {error}")
                        continue
                    lines.append(f"{start} {point.input_capacitance * 1e12:8.3f} {point.beta_noise:8.4f} "
                                 f"{point.beta_crossover:8.4f} {point.sampled * 1e6:8.1f} {point.hold * 1e6:8.1f} "
                                 f"{point.gm_floor * 1e3:8.3f}")
    if not transits:
        lines += ["", "no fT given (--ft-ghz), so no self-consistent point"]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m north_shuffle.model.budget", description=__doc__)
    parser.add_argument("--parasitic-ff", type=float, default=PARASITIC * 1e15, help="summing-node parasitic")
    parser.add_argument("--input-pf", type=float, default=INPUT_CAPACITANCE * 1e12, help="fixed op-amp Cin")
    parser.add_argument("--crossover-mhz", type=float, default=CROSSOVER_FREQUENCY / 1e6)
    parser.add_argument("--total-uv", type=float, default=TOTAL * 1e6)
    parser.add_argument("--switches-uv", type=float, default=SWITCHES * 1e6)
    parser.add_argument("--ft-ghz", type=float, action="append", default=[],
                        help="input pair's fT for the self-consistent point, repeatable")
    parser.add_argument("--ratio", type=float, action="append", default=None,
                        help="alpha/delta of the self-consistent point, repeatable (default 5)")
    parser.add_argument("--unit-ff", type=float, action="append", default=None,
                        help="nominal unit, repeatable (default 350, 525, 700 and 1050)")
    parser.add_argument("--out", help="write the table to this file, headed by the command, instead of printing it")
    given = parser.parse_args(arguments)
    units = [value * 1e-15 for value in given.unit_ff] if given.unit_ff else UNITS
    try:
        for name in ("parasitic_ff", "input_pf", "switches_uv"):
            quantity(getattr(given, name), "--" + name.replace("_", "-"), zero=True)
        for name in ("crossover_mhz", "total_uv"):
            quantity(getattr(given, name), "--" + name.replace("_", "-"))
        for value in given.unit_ff or []:
            quantity(value, "--unit-ff")
        for value in given.ft_ghz:
            quantity(value, "--ft-ghz")
        for value in given.ratio or []:
            quantity(value, "--ratio (alpha/delta)", low=ALPHA[0], high=ALPHA[1])
        text = table(units, given.parasitic_ff * 1e-15, given.input_pf * 1e-12, given.crossover_mhz * 1e6,
                     given.total_uv * 1e-6, given.switches_uv * 1e-6, [value * 1e9 for value in given.ft_ghz],
                     given.ratio or [5.0])
    except ModelError as error:
        parser.exit(2, f"budget: {error}\n")
    if given.out:
        command = " ".join(["python -m north_shuffle.model.budget"] + list(sys.argv[1:] if arguments is None else arguments))
        Path(given.out).write_text(f"# generated by {command}\n{text}\n")
    else:
        print(text)


if __name__ == "__main__":
    main()
