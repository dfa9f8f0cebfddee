"""Estimator study: quantisers, sample counts and a short run"""

import numpy as np
import pytest

from north_shuffle.model import ModelError, deltas
from north_shuffle.model import study


def test_quantiser_steps_and_clips():
    lsb = study.LSB
    assert lsb == 2.0 / 4096
    assert study.quantise(np.array([0.49 * lsb, 0.51 * lsb, -0.51 * lsb])).tolist() == [0.0, lsb, -lsb]
    assert study.quantise(np.array([1.0, -1.0, 3.0])).tolist() == [2047 * lsb, -2048 * lsb, 2047 * lsb]


def test_dithered_three_levels_are_unbiased():
    rng = np.random.default_rng(5)
    for level in (-0.8, -0.3, 0.0, 0.45, 0.9):
        out = study.three_level(np.full(200_000, level), rng)
        assert set(np.unique(out)) <= {-1.0, 0.0, 1.0}
        assert out.mean() == pytest.approx(level, abs=5e-3)


def test_three_level_thresholds_without_dither_span():
    rng = np.random.default_rng(1)
    # dither lies strictly inside (-0.5, 0.5), so inputs past +-1 always give +-1 and 0 always gives 0
    assert set(study.three_level(np.full(1000, 1.0001), rng)) == {1.0}
    assert set(study.three_level(np.full(1000, -1.0001), rng)) == {-1.0}
    assert set(study.three_level(np.zeros(1000), rng)) == {0.0}


def test_checkpoints():
    assert study.checkpoints(10, 14) == [2**10, 2**12, 2**14]
    assert study.checkpoints(10, 15) == [2**10, 2**12, 2**14, 2**15]
    assert study.checkpoints(12, 12) == [2**12]
    with pytest.raises(ModelError):
        study.checkpoints(13, 12)
    with pytest.raises(ModelError):
        study.checkpoints(0, 12)


def test_run_is_fixed_by_its_seed():
    first, _, count = study.run(3, [2**12])
    again, _, _ = study.run(3, [2**12])
    other, _, _ = study.run(4, [2**12])
    assert count == 2**12
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_spread_law_hand_calculation():
    # E{g^2 V^2} = 0.25, E{g^2} = 1, E{g V} = -0.5 over 100 samples; at N = 4: 4 x 0.25 / 0.5 = 2 VREF
    sums = np.array([[25.0, 25.0, 25.0], [100.0, 100.0, 100.0], [-50.0, -50.0, -50.0]])
    assert study.law_sigma(sums, 100, 4) == pytest.approx([2 / study.LSB] * 3)


def test_spread_follows_the_law_in_a_short_study():
    counts = [2**14]
    errors, moments, _, truth = study.study(runs=20, counts=counts, jobs=2)
    assert truth == pytest.approx(deltas(study.EPSILON))
    sums, samples = moments
    for q, name in enumerate(study.QUANTISERS):
        law = study.law_sigma(sums[q], samples, counts[0])
        measured = errors[:, q, 0, :].std(axis=0, ddof=1)
        print(f"\n{name} at 2^14, 20 runs: std {np.round(measured, 1)} LSB, law {np.round(law, 1)} LSB")
        # twenty runs give a spread to about 16 % at one sigma
        assert (0.65 * law < measured).all() and (measured < 1.4 * law).all()


def test_main_prints_every_row(capsys):
    study.main(["--runs", "2", "--first-log2", "10", "--max-log2", "12", "--jobs", "1"])
    out = capsys.readouterr().out.splitlines()
    rows = [line for line in out if line.startswith(("12-bit", "dither"))]
    assert len(rows) == 2 * 3 * 2
    assert out[-1].startswith("samples per second")
    assert "--runs 2 --first-log2 10 --max-log2 12" in out[0]


@pytest.mark.parametrize(
    "argv",
    [["--runs", "1"], ["--jobs", "0"], ["--first-log2", "9", "--max-log2", "8"], ["--runs", "two"]],
)
def test_main_refuses_bad_arguments(argv):
    with pytest.raises(SystemExit) as stop:
        study.main(argv)
    assert stop.value.code == 2
