"""The chosen op-amp's DC gain and crossover against hand calculations from its operating point"""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from north_shuffle.sizing import corners, deck
from north_shuffle.sizing.choose import chosen_netlist, read_sizing

ROOT = Path(__file__).resolve().parents[1]
TOPOLOGY, PARAMS = read_sizing()

pytestmark = [
    pytest.mark.skipif(
        shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
        reason="needs ngspice and the kit",
    ),
    pytest.mark.skipif(TOPOLOGY != "fc", reason="the hand calculation is written for the folded cascode"),
]

DEVICES = {
    "x1a": "pfet", "x3a": "nfet", "x3c": "nfet", "x4a": "nfet", "x5a": "pfet", "x6a": "pfet", "x7a": "nfet", "x8a": "pfet",
}
LINE = re.compile(r"^(\S+) = (\S+)$", re.M)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The hold bench at tt and 8 uA, with every device's gm, gmbs and gds at zero output"""
    folder = tmp_path_factory.mktemp("hand")
    prints = [
        f"print @m.xop.xcore.{name}.msky130_fd_pr__{kind}_01v8_lvt[{item}]"
        for name, kind in DEVICES.items()
        for item in ("gm", "gmbs", "gds")
    ]
    prints.append("print @c.xop.xcore.xcca.c1[capacitance]")
    body = deck.bench("opamp.sp").replace(deck.MARKER, deck.MARKER + "\n" + "\n".join(prints))
    netlist = chosen_netlist()
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    path = folder / "hand.sp"
    deck.write_deck(path, corners.by_name("tt"), "8u", netlist, body, os.environ["PDK_ROOT"])
    found = {}
    for name, value in LINE.findall(deck.run(path)):
        found.setdefault(name, []).append(float(value))
    return found


def device(figures, name, item):
    return figures[f"@m.xop.xcore.{name}.msky130_fd_pr__{DEVICES[name]}_01v8_lvt[{item}]"][0]


def test_dc_gain_against_the_operating_point(figures):
    gm = {name: device(figures, name, "gm") for name in DEVICES}
    gmb = {name: device(figures, name, "gmbs") for name in DEVICES}
    ro = {name: 1 / device(figures, name, "gds") for name in DEVICES}

    # first stage: the NMOS cascode over the pair and both parts of the sink, in parallel
    # with the PMOS cascode
    fold = 1 / (1 / ro["x1a"] + 1 / ro["x3a"] + 1 / ro["x3c"])
    down = ro["x4a"] + (1 + (gm["x4a"] + gmb["x4a"]) * ro["x4a"]) * fold
    up = ro["x6a"] + (1 + (gm["x6a"] + gmb["x6a"]) * ro["x6a"]) * ro["x5a"]
    first = gm["x1a"] * down * up / (down + up)

    # second stage, loaded by the common-mode divider's arm of ru nra kohm
    arm = PARAMS["ru"] * PARAMS["nra"] * 1e3
    second = gm["x7a"] / (1 / ro["x7a"] + 1 / ro["x8a"] + 1 / arm)

    hand = 20 * math.log10(first * second)
    at_zero = figures["gain_db"][4]
    assert abs(figures["gain_at_v"][4]) < 1e-3
    # Within 4 dB, where a factor of 2 is 6 dB. The chosen sizing reads about 3 dB under
    # this hand figure, a gap we have not traced.
    assert at_zero == pytest.approx(hand, abs=4.0)


def test_crossover_against_gm_over_two_pi_cc(figures):
    # beta Gm / (2 pi Cc), where the fold node keeps the part of gm1's current that the
    # cascode does not take; the load and the zero resistor move it a little more
    cc = figures["@c.xop.xcore.xcca.c1[capacitance]"][0]
    cascode = device(figures, "x4a", "gm") + device(figures, "x4a", "gmbs")
    fold = sum(device(figures, name, "gds") for name in ("x1a", "x3a", "x3c"))
    gm = device(figures, "x1a", "gm") * cascode / (cascode + fold)
    hand = figures["beta"][0] * gm / (2 * math.pi * cc) / 1e6
    assert figures["crossover_mhz"][0] == pytest.approx(hand, rel=0.3)
