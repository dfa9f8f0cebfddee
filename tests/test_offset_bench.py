"""The offset bench's figures against a comparator of known trip point and delay"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"offset": (ROOT / "benches" / "offset.sp", "comparator", 0.375),
         "offset75": (ROOT / "benches" / "offset75.sp", "comparator_75", 0.075)}
VDD = 1.2
PERIOD = 25e-9
STROBE = 13.8e-9
PORTS = "INP INN GP GN VREFP VREFN PHI1 PHI1E PHI2 STROBE OUTP OUTN DONE VDD VSS"

BOOTSTRAP = """.subckt bootstrap IN OUT ON GATE VDD VSS
rgate GATE VSS 1k
rswitch IN OUT 1e9
.ends bootstrap"""


def fake_comparator(name, trip, slope=0.0, delays=(0.5, 0.5, 0.5, 0.5), stuck=False):
    """A comparator that holds INP - INN when PHI1E falls and says high above trip.

    trip moves by slope times the input common mode's distance from 0.55 V. In PHI2,
    DONE rises delays[j - 1] ns after STROBE in periods j = 1 to 4 and 0.5 ns after it
    in the others, or never where a delay is None. stuck holds OUTP high.
    """
    edges = [(0, 0)]
    for period in range(27):
        delay = delays[period - 1] if 1 <= period <= 4 else 0.5
        if delay is None:
            continue
        rise = period * PERIOD + STROBE + delay * 1e-9
        fall = (period + 1) * PERIOD - 0.3e-9
        edges += [(rise, 0), (rise + 1e-12, VDD), (fall, VDD), (fall + 1e-12, 0)]
    done = "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in edges) + ")"
    decision = f"{VDD:g}" if stuck else f"{VDD:g} * u(v(held) - v(trip))"
    return "\n".join([
        f".subckt {name} {PORTS}",
        "ediff diff 0 INP INN 1",
        "shold diff held PHI1E 0 track",
        "chold held 0 1p",
        f".model track sw vt={VDD / 2:g} vh=0 ron=1 roff=1e15",
        f"btrip trip 0 v = {trip:.9g} + {slope:g} * ((v(INP) + v(INN)) / 2 - 0.55)",
        f"bout OUTP 0 v = {decision} * u(v(STROBE) - {VDD / 2:g})",
        "rn OUTN 0 1k",
        f"vdone DONE 0 {done}",
        f".ends {name}"])


def run(tmp_path, deck, cell, mismatch=0):
    """The deck with the fake cells, as signoff would run it; returns ngspice's result and the figures."""
    title, body = deck.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    header = f".param MC_MM_SWITCH={mismatch}\n.param vdd={VDD}\n.temp 27\n"
    (tmp_path / "run.sp").write_text(f"{title}\n{header}{BOOTSTRAP}\n{cell}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) += ([-+0-9.eE]+)", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def count_estimate(first, step, count, trip):
    """The trip point that samples first + k step, k below count, give from the count of those above trip."""
    highs = sum(first + step * k > trip for k in range(count))
    return first + step * (count - highs - 0.5)


def expected(threshold, error, slope=0.0):
    """offset_mv, threshold_error_mv from the bench's three passes, worked out here."""
    trip = threshold + error
    coarse = count_estimate(threshold - 35e-3, 10e-3, 8, trip)
    fine = count_estimate(coarse - 6e-3, 0.5e-3, 25, trip)
    shifted = count_estimate(fine - 12e-3, 1e-3, 25, trip + slope * 0.01)
    return (coarse - threshold) * 1e3, max(abs(fine - threshold), abs(shifted - threshold)) * 1e3


@pytest.fixture(params=list(DECKS))
def bench(request):
    return DECKS[request.param]


def test_hand_calculation_of_one_trip_point(tmp_path, bench):
    # trip 7.3 mV above the threshold: 8 coarse samples -35 + 10 k mV, 3 above it (15 to 35), so
    # -35 + 10 x 4.5 = 10.0; 25 fine samples 4 + 0.5 k mV, 18 above it (7.5 to 16), so 4 + 0.5 x 6.5
    # = 7.25; 25 common-mode samples -4.75 + k mV, 12 above it (8.25 to 19.25), so -4.75 + 12.5 = 7.75
    deck, name, threshold = bench
    result, figures = run(tmp_path, deck, fake_comparator(name, threshold + 7.3e-3))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["offset_mv"] == pytest.approx(10.0, abs=1e-6)
    if name == "comparator_75":
        assert set(figures) == {"offset_mv"}
        return
    assert figures["threshold_error_mv"] == pytest.approx(7.75, abs=1e-6)
    assert figures["decision_ns"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("error, slope", [(1.5e-3, -1.0), (-8.5e-3, 1.0)], ids=["common mode worse", "centred worse"])
def test_threshold_error_takes_the_worse_pass(tmp_path, error, slope):
    deck, name, threshold = DECKS["offset"]
    _, figures = run(tmp_path, deck, fake_comparator(name, threshold + error, slope))
    offset, worst = expected(threshold, error, slope)
    assert figures["offset_mv"] == pytest.approx(offset, abs=1e-6)
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=1e-6)
    assert 8.2 < figures["threshold_error_mv"] < 8.8


# The bench resolves the threshold error to 0.5 mV, the common-mode pass's half step.
@pytest.mark.parametrize("error, above", [(15.4e-3, True), (14.4e-3, False)], ids=["just past 15 mV", "just inside"])
def test_threshold_error_next_to_its_limit(tmp_path, error, above):
    deck, name, threshold = DECKS["offset"]
    _, figures = run(tmp_path, deck, fake_comparator(name, threshold + error))
    assert (figures["threshold_error_mv"] > 15) == above
    assert figures["threshold_error_mv"] == pytest.approx(error * 1e3, abs=0.5)


@pytest.mark.parametrize("delays", [(0.5, 0.6, 0.7, 2.1), (2.1, 0.7, 0.6, 0.5)], ids=["worst last", "worst first"])
def test_decision_time_takes_the_slowest_period(tmp_path, delays):
    deck, name, threshold = DECKS["offset"]
    _, figures = run(tmp_path, deck, fake_comparator(name, threshold + 2.1e-3, delays=delays))
    assert figures["decision_ns"] == pytest.approx(2.1, abs=0.01)


def test_decision_time_just_past_its_limit(tmp_path):
    deck, name, threshold = DECKS["offset"]
    _, figures = run(tmp_path, deck, fake_comparator(name, threshold - 5.2e-3, delays=(0.5, 2.04, 0.5, 0.5)))
    assert 2.0 < figures["decision_ns"] < 2.06


def test_a_flag_that_never_rises_fails(tmp_path):
    deck, name, threshold = DECKS["offset"]
    _, figures = run(tmp_path, deck, fake_comparator(name, threshold, delays=(0.5, 0.5, None, 0.5)))
    assert figures["decision_ns"] > 1e3


def test_a_stuck_comparator_fails_every_figure(tmp_path, bench):
    deck, name, threshold = bench
    _, figures = run(tmp_path, deck, fake_comparator(name, threshold, stuck=True))
    assert figures["offset_mv"] == pytest.approx(1000)
    if name == "comparator":
        assert figures["threshold_error_mv"] >= 1000
        assert figures["decision_ns"] >= 1000


def test_a_common_mode_shift_past_its_ramp_fails(tmp_path):
    deck, name, threshold = DECKS["offset"]
    _, figures = run(tmp_path, deck, fake_comparator(name, threshold, slope=-1.4))
    assert figures["threshold_error_mv"] >= 1000


@pytest.mark.parametrize("error, inside", [(36e-3, False), (34e-3, True), (-36e-3, False)],
                         ids=["just past the ramp's top", "just inside", "just past its bottom"])
def test_a_trip_point_past_the_ramp_fails(tmp_path, error, inside):
    deck, name, threshold = DECKS["offset"]
    _, figures = run(tmp_path, deck, fake_comparator(name, threshold + error), mismatch=1)
    assert (figures["offset_mv"] != pytest.approx(1000)) == inside


def test_a_mismatch_sample_prints_only_the_offset(tmp_path, bench):
    deck, name, threshold = bench
    result, figures = run(tmp_path, deck, fake_comparator(name, threshold - 9.9e-3), mismatch=1)
    assert set(figures) == {"offset_mv"}
    assert figures["offset_mv"] == pytest.approx(expected(threshold, -9.9e-3)[0], abs=1e-6)


def test_a_missing_comparator_prints_nothing(tmp_path, bench):
    deck, _, _ = bench
    result, figures = run(tmp_path, deck, "")
    assert not figures
