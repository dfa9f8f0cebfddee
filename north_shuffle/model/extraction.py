"""Unit weights of the capacitor array capdac, from its extracted netlist and the kit's MIM model"""

import os
import re
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from .table import ModelError

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNITS = ("B1", "B2", "B3", "B4")
SUMMING = "SUM"
TIE = "DUM"
CORNERS = ("nom", "low", "high")

# The continuous model files that signoff's decks include, under $PDK_ROOT/sky130A/libs.tech/combined:
# C = sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw), each parameter {nominal+corner_factor*shift}
PARAMETERS = "continuous/parameters_cap_{corner}.spice"
NAMES = ("sw_cap_mim_ca", "sw_cap_mim_dw")
CORNER_VALUE = re.compile(r"\{\s*([^{}+\s]+)\s*\+\s*corner_factor\s*\*\s*([^{}\s]+)\s*\}")

SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

# problems with the kit
NO_KIT = "PDK_ROOT is not set, and the MIM parameters are read from the kit's files under it"
NO_CORNER = "no corner {corner!r}: the MIM corners are {corners}"
NO_KIT_FILE = "cannot read the kit's file {path}: {reason}"
NO_PARAMETER = "no parameter {name} in {path}"
TWO_VALUES = "{path} gives {name} more than one value: {values}"
NOT_A_NUMBER = "{name} in {path} is {value!r}, not a number"

# problems with the netlist
NO_NETLIST = "cannot read the netlist {path}: {reason}"
NO_SUBCKT = "no .subckt in {path}"
SEVERAL_SUBCKTS = "{path} holds more than one .subckt, the second at line {line}: the reader takes one flat cell"
NO_ENDS = "the .subckt {cell} in {path} has no .ends"
UNPARSABLE = "{path} line {line} cannot be read: {text}"
OUTSIDE = "{path} line {line} lies outside the .subckt: {text}"
NOT_FLAT = "{path} line {line} instantiates the subcircuit {model}, so the netlist is not flat: {text}"
UNKNOWN_DEVICE = ("{path} line {line} holds an unknown device, as capdac holds only MIMs, capacitors and "
                  "resistors to node 0: {text}")
BAD_VALUE = "{path} line {line}: {what} is {value!r}, not a positive number"
TWO_COUNTS = "{path} line {line}: MIM {name} gives m={m} and mf={mf}, two different counts"
SHRUNK_AWAY = "{path} line {line}: a MIM of {w} x {l} um has no area left after the kit's edge bias ({bias:g} um)"
SWAPPED = "{path} line {line}: MIM {name} has its plates swapped, top on unit {top} and bottom on {summing}"
MISPLACED = ("{path} line {line}: MIM {name} has its top plate on {top} and its bottom on {bottom}, "
             "not {summing} over a unit ({units})")
NO_MIM = "no MIM on unit {unit} in {path}"
RESISTOR_ON = ("{path} line {line}: resistor {name} is on {net}, and the reader takes no resistance "
               "on the summing node or a unit")
BAD_UNITS = "units {units}, summing net {summing} and tie {tie} must be distinct net names"


class ExtractionError(ModelError):
    """An extracted netlist or kit file the reader cannot take"""


class Extraction(NamedTuple):
    cell: str
    units: tuple
    mim_ff: tuple
    coupling_ff: tuple
    summing_other_ff: float

    @property
    def weights_ff(self):
        """Each unit's MIM plus its coupling to the summing net"""
        return tuple(mim + coupling for mim, coupling in zip(self.mim_ff, self.coupling_ff))


class Mim(NamedTuple):
    line: int
    name: str
    top: str
    bottom: str
    w: float
    l: float
    count: float


def number(text):
    """A SPICE number such as 2.5e-16, 0.19f or -0.025u, or None"""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    power = SCALE[match[2].lower()] if match[2] else 0
    return float(Decimal(match[1]).scaleb(power))


def kit_parameter(path, name):
    """name's value at the corner that path holds, with corner_factor 1 and the Monte Carlo terms off"""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(NO_KIT_FILE.format(path=path, reason=getattr(error, "strerror", None) or error)) from None

    found = [line for line in text.splitlines()
             if re.match(rf"\s*\.param\s+{name}\s*=", line)]
    if not found:
        raise ExtractionError(NO_PARAMETER.format(name=name, path=path))
    if len(found) > 1:
        raise ExtractionError(TWO_VALUES.format(path=path, name=name, values=" | ".join(found)))
    match = CORNER_VALUE.search(found[0])
    nominal, shift = (number(part) for part in match.groups()) if match else (None, None)
    if nominal is None or shift is None:
        raise ExtractionError(NOT_A_NUMBER.format(name=name, path=path, value=found[0]))
    return nominal + shift


def kit_parameters(corner="nom"):
    """sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (m) of the kit's continuous model at a capacitor corner"""
    if corner not in CORNERS:
        raise ExtractionError(NO_CORNER.format(corner=corner, corners=", ".join(CORNERS)))
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError(NO_KIT)
    path = Path(root, "sky130A", "libs.tech", "combined", PARAMETERS.format(corner=corner))
    return {name: kit_parameter(path, name) for name in NAMES}


def mim_capacitance_ff(w, l, parameters, count=1):
    """count MIMs of w x l um as the kit's continuous model gives them, in fF, without the mismatch term"""
    bias = parameters["sw_cap_mim_dw"] * 1e6
    return count * parameters["sw_cap_mim_ca"] * (w + bias) * (l + bias) * 1e15


def cards(text):
    """(line number, text) of each card, continuation lines joined, comments and blank lines left out"""
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([index, line])
    return found


def positive(given, what, where):
    found = number(given)
    if found is None or found <= 0:
        raise ExtractionError(BAD_VALUE.format(**where, what=what, value=given))
    return found


def mim(words, where):
    """A MIM card as a Mim, or the error for any other instance"""
    names = [word for word in words[1:] if "=" not in word]
    settings = [word.partition("=") for word in words[1:] if "=" in word]
    if len(names) < 2 or words[1:1 + len(names)] != names or not all(key and given for key, _, given in settings):
        raise ExtractionError(UNPARSABLE.format(**where))
    model = names[-1]
    if model.lower() != MIM:
        if model.lower().startswith("sky130_"):
            raise ExtractionError(UNKNOWN_DEVICE.format(**where))
        raise ExtractionError(NOT_FLAT.format(**where, model=model))
    given_keys = len(settings)
    settings = {key.lower(): given for key, _, given in settings}
    if len(names) != 3 or len(settings) != given_keys or not {"w", "l"} <= settings.keys() <= {"w", "l", "m", "mf"}:
        raise ExtractionError(UNPARSABLE.format(**where))
    size = {key: positive(given, f"{key} of MIM {words[0]}", where) for key, given in settings.items()}

    # The kit's model uses mf only in its mismatch term, and a netlister may write m and mf alike
    # for one count, so the two are taken as one multiplier and must agree where both are given.
    count = size.get("m", size.get("mf", 1))
    if size.get("mf", count) != count:
        raise ExtractionError(TWO_COUNTS.format(**where, name=words[0], m=settings["m"], mf=settings["mf"]))
    return Mim(where["line"], words[0], names[0], names[1], size["w"], size["l"], count)


def read_netlist(path):
    """The cell name, its MIMs, its capacitors (line, name, net, net, farads) and its resistors to node 0
    (line, name, net, net) from a flat extracted netlist"""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(NO_NETLIST.format(path=path, reason=getattr(error, "strerror", None) or error)) from None

    cell, inside, mims, capacitors, resistors = None, False, [], [], []
    for line, card in cards(text):
        where = {"path": path, "line": line, "text": card}
        words = re.sub(r"\s*=\s*", "=", card).split()
        first = words[0].lower()

        # cell boundaries
        if first == ".subckt":
            if cell is not None:
                raise ExtractionError(SEVERAL_SUBCKTS.format(**where))
            if len(words) < 2:
                raise ExtractionError(UNPARSABLE.format(**where))
            cell, inside = words[1], True
        elif first == ".ends" and inside:
            inside = False
        elif first == ".end" and not inside:
            pass
        elif not inside:
            raise ExtractionError(OUTSIDE.format(**where))

        # devices
        elif first[0] == "c":
            if len(words) != 4:
                raise ExtractionError(UNPARSABLE.format(**where))
            capacitors.append((line, words[0], words[1], words[2], positive(words[3], f"capacitor {words[0]}", where)))
        elif first[0] == "x":
            mims.append(mim(words, where))

        # signoff's DC paths from floating nets and an untied substrate to ground, which carry no capacitance
        elif first[0] == "r" and len(words) == 4 and "0" in words[1:3]:
            resistors.append((line, words[0], words[1], words[2]))
        else:
            raise ExtractionError((UNKNOWN_DEVICE if first[0].isalpha() else UNPARSABLE).format(**where))

    if cell is None:
        raise ExtractionError(NO_SUBCKT.format(path=path))
    if inside:
        raise ExtractionError(NO_ENDS.format(cell=cell, path=path))
    return cell, mims, capacitors, resistors


def unit_weights(path, units=UNITS, summing=SUMMING, tie=TIE, corner="nom"):
    """Each unit's MIM capacitance plus its coupling to the summing net, in fF, from the extracted netlist at path"""
    units = tuple(units)
    if len({*units, summing, tie}) != len(units) + 2:
        raise ExtractionError(BAD_UNITS.format(units=", ".join(units), summing=summing, tie=tie))
    parameters = kit_parameters(corner)
    cell, mims, capacitors, resistors = read_netlist(path)
    index = {net: position for position, net in enumerate(units)}
    for line, name, first, second in resistors:
        touched = [net for net in (first, second) if net in index or net == summing]
        if touched:
            raise ExtractionError(RESISTOR_ON.format(path=path, line=line, name=name, net=touched[0]))

    # MIMs
    capacitance = [0.0] * len(units)
    seen = [False] * len(units)
    bias = parameters["sw_cap_mim_dw"] * 1e6
    for one in mims:
        where = {"path": path, "line": one.line, "name": one.name, "summing": summing}
        if one.top == tie and one.bottom == tie:
            continue
        if one.bottom == summing and one.top in index:
            raise ExtractionError(SWAPPED.format(**where, top=one.top))
        if one.top != summing or one.bottom not in index:
            raise ExtractionError(MISPLACED.format(**where, top=one.top, bottom=one.bottom, units=", ".join(units)))
        if min(one.w, one.l) + bias <= 0:
            raise ExtractionError(SHRUNK_AWAY.format(path=path, line=one.line, w=one.w, l=one.l, bias=bias))
        capacitance[index[one.bottom]] += mim_capacitance_ff(one.w, one.l, parameters, one.count)
        seen[index[one.bottom]] = True
    for unit, found in zip(units, seen):
        if not found:
            raise ExtractionError(NO_MIM.format(unit=unit, path=path))

    # couplings to the summing net
    coupling = [0.0] * len(units)
    other = 0.0
    for _, _, first, second, farads in capacitors:
        if summing not in (first, second) or first == second:
            continue
        net = second if first == summing else first
        if net in index:
            coupling[index[net]] += farads * 1e15
        else:
            other += farads * 1e15

    return Extraction(cell, units, tuple(capacitance), tuple(coupling), other)
