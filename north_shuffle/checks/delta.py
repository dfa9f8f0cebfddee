"""Delta check: Delta1 to Delta3 and the unequal coupling of the capdac units, from the extracted netlist"""

import argparse
import os
import sys

import numpy as np

from north_shuffle.model import ModelError, deltas, epsilons
from north_shuffle.model.extraction import CORNERS, ExtractionError, unit_weights

DELTA_LIMIT_PCT = 0.5
COUPLING_LIMIT_FF = 0.17

# Figures are rounded to 1e-6 of their unit. Float residue such as 5e-17 fF would otherwise
# be printed as a figure, and signoff takes one that small for one printed without its prefix.
DECIMALS = 6

WORST = "the worst is Delta{index} = {value} %"
DELTA_PAST = "Delta{index} = {value} % is past {limit:g} %"
COUPLING_PAST = "unequal coupling = {value} fF is past {limit:g} fF"
NO_NETLIST = "no netlist: name one, or set SIGNOFF_NETLIST"
CANNOT_RUN = "delta check cannot run: {reason}"


def figures(weights_ff, coupling_ff, summing_other_ff):
    """The printed figures by name, from unit weights, couplings and the summing node's other capacitance in fF"""
    coupling = np.asarray(coupling_ff, dtype=float)
    if coupling.shape != (4,):
        raise ModelError(f"couplings need 4 values, got shape {coupling.shape}")
    delta = deltas(epsilons(weights_ff)) * 100

    found = {f"weight_c{index}_ff": value for index, value in enumerate(weights_ff, 1)}
    found |= {f"coupling_c{index}_ff": value for index, value in enumerate(coupling, 1)}
    found |= {f"delta{index}_pct": value for index, value in enumerate(delta, 1)}
    found["delta_pct"] = np.abs(delta).max()
    found["unequal_coupling_ff"] = coupling.max() - coupling.min()
    found["summing_other_ff"] = summing_other_ff
    return {name: round(float(value), DECIMALS) + 0.0 for name, value in found.items()}


def shown(value, limit):
    """value to three figures, or to as many as set it apart from limit"""
    for digits in range(3, DECIMALS + 4):
        text = f"{value:.{digits}g}"
        if abs(float(text)) != limit:
            break
    return text


def worst(found):
    """Index and value of the Delta largest in magnitude, the first of equal ones"""
    index = max((1, 2, 3), key=lambda index: abs(found[f"delta{index}_pct"]))
    return index, found[f"delta{index}_pct"]


def misses(found):
    """A sentence for each Delta past its limit, and for the couplings if they differ by more than theirs"""
    sentences = []
    for index in (1, 2, 3):
        value = found[f"delta{index}_pct"]
        if abs(value) > DELTA_LIMIT_PCT:
            sentences.append(DELTA_PAST.format(index=index, value=shown(value, DELTA_LIMIT_PCT), limit=DELTA_LIMIT_PCT))
    value = found["unequal_coupling_ff"]
    if value > COUPLING_LIMIT_FF:
        sentences.append(COUPLING_PAST.format(value=shown(value, COUPLING_LIMIT_FF), limit=COUPLING_LIMIT_FF))
    return sentences


def notes(found):
    """The lines after the figures: the worst Delta, then each limit missed"""
    index, value = worst(found)
    return [f"# {line}" for line in [WORST.format(index=index, value=shown(value, DELTA_LIMIT_PCT)), *misses(found)]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m north_shuffle.checks.delta",
                                     description="Delta1 to Delta3 and unequal coupling of the capdac units")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the extracted netlist of capdac (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", choices=CORNERS, default="nom", help="the kit's capacitor corner (default: nom)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a limit is missed")
    args = parser.parse_args(argv)

    try:
        if not args.netlist:
            raise ExtractionError(NO_NETLIST)
        extraction = unit_weights(args.netlist, corner=args.corner)
        found = figures(extraction.weights_ff, extraction.coupling_ff, extraction.summing_other_ff)
    except ModelError as error:
        print(CANNOT_RUN.format(reason=error), file=sys.stderr)
        return 2

    for name, value in found.items():
        print(f"{name} = {value:.{DECIMALS}f}")
    for line in notes(found):
        print(line)
    return 1 if args.strict and misses(found) else 0


if __name__ == "__main__":
    sys.exit(main())
