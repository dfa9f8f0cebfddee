"""The op-amp benches against a single-pole op-amp whose figures follow from its three parameters"""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from north_shuffle.model.extraction import kit_parameters
from north_shuffle.sizing import corners, deck
from north_shuffle.sizing.figures import GarbledOutput, collapse, parse

LINE = re.compile(r"^(\w+) = (.*)$", re.M)

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = (ROOT / "tests" / "cases" / "opamp_single_pole.spice").read_text()

pytestmark = pytest.mark.skipif(
    shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
    reason="needs ngspice and the kit",
)


def bench_param(name):
    """A parameter of the hold bench's .param line, in farads"""
    line = next(line for line in deck.bench("opamp.sp").splitlines() if line.startswith(".param nsub="))
    value = re.search(rf"\b{name}=([0-9.]+)([fp])\b", line)
    return float(value[1]) * {"f": 1e-15, "p": 1e-12}[value[2]]


# the hold network of the benches: four 9.19 um sub-units a unit, 174.47 fF each at tt
# (extraction.py's continuous model, 2 fF/um2 on 9.34 um a side)
CU = 4 * 2e-15 * (9.19 + 0.15) ** 2
CPAR = bench_param("cpar")
BETA = CU / (4 * CU + CPAR)


def run(tmp_path, bench, opamp=STAND_IN, ibias="8u", ron=None):
    """One bench at tt with the stand-in as the op-amp, the switches at ron if given; the figures by name"""
    path = tmp_path / f"{Path(bench).stem}.sp"
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    body = deck.without_devices(deck.bench(bench))
    if ron is not None:
        body = body.replace(" ron=340 ", f" ron={ron} ", 1)
    deck.write_deck(path, corners.by_name("tt"), ibias, opamp, body, os.environ["PDK_ROOT"])
    figures = {}
    for name, value in LINE.findall(deck.run(path)):
        figures.setdefault(name, []).append(float(value))
    return figures


def test_gain_and_feedback_factor(tmp_path):
    figures = run(tmp_path, "opamp.sp")

    # gm r = 1e4 at every output level, and no input capacitance
    assert len(figures["gain_db"]) == 9
    for gain in figures["gain_db"]:
        assert gain == pytest.approx(80.0, abs=0.05)
    assert figures["cin_ff"][0] == pytest.approx(0.0, abs=0.5)
    assert figures["cu_ff"][0] == pytest.approx(CU * 1e15, rel=0.001)
    assert figures["beta"][0] == pytest.approx(BETA, rel=0.005)


def test_units_follow_the_capacitor_corner(tmp_path):
    path = tmp_path / "opamp.sp"
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    body = deck.without_devices(deck.bench("opamp.sp"))
    deck.write_deck(path, corners.by_name("ff_hot_high"), "8u", STAND_IN, body, os.environ["PDK_ROOT"])
    unit = parse(deck.run(path), {"cu_ff": None})["cu_ff"][0]

    # low capacitors: 1.78 fF/um2 and an edge bias of 0.055 um, against 2.00 and 0.15
    low = kit_parameters("low")
    hand = 4 * low["sw_cap_mim_ca"] * (9.19 + low["sw_cap_mim_dw"] * 1e6) ** 2
    assert hand == pytest.approx(4 * 1.78e-15 * 9.245**2)
    assert unit == pytest.approx(hand * 1e15, rel=0.001)


def test_common_mode_error_at_each_level(tmp_path):
    figures = run(tmp_path, "opamp.sp")

    # the stand-in splits its outputs about VCM exactly
    assert len(figures["vocm_error_mv"]) == 9
    assert all(0 <= value < 0.01 for value in figures["vocm_error_mv"])


def test_crossover_against_gm_over_two_pi_c(tmp_path):
    figures = run(tmp_path, "opamp.sp")

    # beta gm / (2 pi C) = 79.6 MHz; the switches' 340 ohm take a little off
    hand = BETA * 1e-3 / (2 * math.pi * 0.44e-12) / 1e6
    assert figures["crossover_mhz"][0] == pytest.approx(hand, rel=0.03)
    assert 80 <= figures["pm_deg"][0] <= 90


def test_crossover_follows_the_compensation(tmp_path):
    slow = STAND_IN.replace("c=0.44p", "c=0.88p")
    figures = run(tmp_path, "opamp.sp", slow)

    hand = BETA * 1e-3 / (2 * math.pi * 0.88e-12) / 1e6
    assert figures["crossover_mhz"][0] == pytest.approx(hand, rel=0.03)


def test_noise_holds_the_sampled_part(tmp_path):
    figures = run(tmp_path, "opamp.sp")

    # 2 kT (4 C + Cpar) / (4 C)^2 at 27 C, and a noiseless op-amp leaves the switches alone
    sampled = math.sqrt(2 * 1.380649e-23 * 300.15 * (4 * CU + CPAR) / (4 * CU) ** 2) * 1e6
    assert figures["sampled_noise_uvrms"][0] == pytest.approx(sampled, rel=0.005)
    assert 0 < figures["hold_noise_uvrms"][0] < sampled
    total = math.hypot(figures["sampled_noise_uvrms"][0], figures["hold_noise_uvrms"][0])
    assert figures["noise_uvrms"][0] == pytest.approx(total, rel=1e-4)

    # the second run without the switches' noise parts the hold noise in two
    hold = math.hypot(figures["opamp_noise_uvrms"][0], figures["switch_noise_uvrms"][0])
    assert hold == pytest.approx(figures["hold_noise_uvrms"][0], rel=1e-4)
    assert figures["opamp_noise_uvrms"][0] > 0
    assert figures["switch_noise_uvrms"][0] > 0


def test_settling_of_a_single_pole(tmp_path):
    # switches of 1 ohm, so that the stand-in's pole alone sets the time constant
    figures = run(tmp_path, "opsettle.sp", ron=1)

    # residues of -0.38, +0.38, +0.60 and -0.60 V with codes -3, +3, +3, -3, less 1 / (A beta)
    error = 1 / (1e4 * BETA)
    expected = [0.28, -0.28, 0.6, -0.6]
    for value, ideal in zip(figures["residue_v"], expected):
        assert value == pytest.approx(ideal * (1 - error), abs=2e-4)

    # The first sequence settles on its DAC step: 0.5 ns, then ln(step / band) time constants.
    # At -0.60 V the DAC plates already sit at VREFN, so the second has no DAC step.
    tau = 1 / (2 * math.pi * BETA * 1e-3 / (2 * math.pi * 0.44e-12))
    first, second = figures["settle_ns"]
    hand = 0.5 + tau * 1e9 * math.log(0.6 / 0.56e-3)
    assert first == pytest.approx(hand, rel=0.15)
    assert 0 < second < first


def test_settling_tracks_a_slower_op_amp(tmp_path):
    fast = run(tmp_path, "opsettle.sp", STAND_IN.replace("c=0.44p", "c=0.22p"), ron=1)["settle_ns"][0]
    figures = run(tmp_path, "opsettle.sp", ron=1)

    # twice the time constant: the part after the DAC's 0.5 ns about doubles
    assert figures["settle_ns"][0] - 0.5 == pytest.approx(2 * (fast - 0.5), rel=0.15)


def test_a_stuck_op_amp_garbles_the_crossover(tmp_path):
    dead = STAND_IN.replace("gm=1m", "gm=1e-12")
    text = deck.run(write(tmp_path, "opamp.sp", dead))
    with pytest.raises(GarbledOutput, match="crossover_mhz"):
        collapse(parse(text))


def write(tmp_path, bench, opamp):
    path = tmp_path / f"{Path(bench).stem}.sp"
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    deck.write_deck(path, corners.by_name("tt"), "8u", opamp, deck.without_devices(deck.bench(bench)), os.environ["PDK_ROOT"])
    return path


def test_missing_model_fails_the_run(tmp_path):
    broken = STAND_IN.replace("gx 0 x INP INN {gm}", "xg 0 x INP INN nomodel")
    with pytest.raises((deck.RunError, GarbledOutput)):
        collapse(parse(deck.run(write(tmp_path, "opamp.sp", broken))))


def test_an_unsettled_residue_reads_the_whole_phase(tmp_path):
    # a time constant of 15 ns cannot settle to 0.1 % within the 24.5 ns of phi2
    figures = run(tmp_path, "opsettle.sp", STAND_IN.replace("c=0.44p", "c=3.5p"))
    assert figures["settle_ns"] == [24.5, 24.5]
