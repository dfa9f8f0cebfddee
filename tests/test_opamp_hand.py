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
    "x1a": "pfet", "xt": "pfet", "x3a": "nfet", "x3c": "nfet", "x4a": "nfet", "x5a": "pfet", "x6a": "pfet", "x7a": "nfet", "x8a": "pfet",
}
LINE = re.compile(r"^(\S+) = (\S+)$", re.M)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The hold bench at tt and 8 uA, with every device's gm, gmbs and gds at zero output"""
    folder = tmp_path_factory.mktemp("hand")
    prints = [
        f"print @m.xop.xcore.{name}.msky130_fd_pr__{kind}_01v8_lvt[{item}]"
        for name, kind in DEVICES.items()
        for item in ("gm", "gmbs", "gds", "id", "vds")
    ]
    prints.append("print @c.xop.xcore.xcca.c1[capacitance]")
    prints.append("print v(xop.xcore.s) v(xop.xcore.fa) v(vdd)")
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


def test_margins_against_node_voltages_and_gm(figures):
    # Vsd from the node voltages, and Vdsat about 2 Id / gm in moderate inversion; within 35 %,
    # which a factor of 2 or a margin taken from the wrong side would pass
    pair_vsd = figures["v(xop.xcore.s)"][0] - figures["v(xop.xcore.fa)"][0]
    tail_vsd = figures["v(vdd)"][0] - figures["v(xop.xcore.s)"][0]
    # the model's source and drain resistances take a little of each
    assert abs(device(figures, "x1a", "vds")) == pytest.approx(pair_vsd, abs=2e-3)
    assert abs(device(figures, "xt", "vds")) == pytest.approx(tail_vsd, abs=2e-3)
    for name, vsd, margin in (("x1a", pair_vsd, "pair_margin_v"), ("xt", tail_vsd, "tail_margin_v")):
        hand = 2 * abs(device(figures, name, "id")) / device(figures, name, "gm")
        assert vsd - figures[margin][0] == pytest.approx(hand, rel=0.35)


def test_common_mode_error_against_the_operating_point(figures):
    # the sweep's level at zero output against the operating point's output common mode
    assert abs(figures["gain_at_v"][4]) < 1e-3
    at_zero = abs(figures["vocm_v"][0] - 0.55) * 1e3
    assert figures["vocm_error_mv"][4] == pytest.approx(at_zero, abs=0.05)


def test_alpha_and_delta_from_the_printed_figures(figures):
    # the plan's definitions, hold noise alpha 2kT / (16 beta Cc) and crossover delta beta gm1 / (2 pi Cc)
    cc = figures["cc_ff"][0] * 1e-15
    beta = figures["beta"][0]
    kt2 = 2 * 1.380649e-23 * 300.15
    alpha = (figures["opamp_noise_uvrms"][0] * 1e-6) ** 2 / (kt2 / (16 * beta * cc))
    delta = figures["crossover_mhz"][0] * 1e6 / (beta * figures["gm1_ms"][0] * 1e-3 / (2 * math.pi * cc))
    assert figures["alpha"][0] == pytest.approx(alpha, rel=1e-3)
    assert figures["delta"][0] == pytest.approx(delta, rel=1e-3)
    assert figures["gm1_ms"][0] * 1e-3 == pytest.approx(device(figures, "x1a", "gm"), rel=1e-6)
