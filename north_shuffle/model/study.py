"""Estimator study: convergence of equation (6) against the paper's Fig. 4

    python -m north_shuffle.model.study [--runs 20] [--max-log2 24] [--jobs 2]

Each run converts a 90 % full-scale sine with offset through the stage with
fixed mismatch, shuffling by Table 1, and estimates Delta1 to Delta3 from the
residue quantised two ways: by a 12-bit quantiser, and by adding 11-bit
uniform dither to that and re-quantising to three levels. Errors are in LSB
of the 12-bit quantiser (2 / 4096 of VREF) for both. Runs differ only in
their seed, so the figures do not depend on --jobs.
"""

import argparse
import time
from multiprocessing import Pool

import numpy as np

from .equations import G, Estimator, deltas, flash, gammas, residue, thermometer_to_abc
from .table import ModelError

EPSILON = (0.7e-3, -0.3e-3, 0.1e-3, -0.5e-3)
AMPLITUDE = 0.9
OFFSET = 0.05
FREQUENCY = (5**0.5 - 1) / 8
BITS = 12
DITHER_BITS = 11
LSB = 2.0 / 2**BITS
CHUNK = 2**18
QUANTISERS = ("12-bit", "dither, 3-level")


def quantise(v, bits=BITS):
    """Mid-tread quantiser over -1 to +1 of VREF"""
    step = 2.0 / 2**bits
    return np.clip(np.round(v / step), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1) * step


def three_level(v, rng, bits=DITHER_BITS):
    """Uniform dither of one step of the three-level quantiser, then levels -1, 0, +1"""
    dither = (rng.integers(0, 2**bits, len(v)) + 0.5) / 2**bits - 0.5
    u = v + dither
    return np.where(u > 0.5, 1.0, np.where(u < -0.5, -1.0, 0.0))


def checkpoints(first_log2, max_log2, step=2):
    if not 1 <= first_log2 <= max_log2 or step < 1:
        raise ModelError(f"no sample counts from 2^{first_log2} to 2^{max_log2}")
    counts = list(range(first_log2, max_log2 + 1, step))
    if counts[-1] != max_log2:
        counts.append(max_log2)
    return [2**k for k in counts]


def run(seed, counts, frequency=FREQUENCY, eps=EPSILON):
    """Delta estimates of one run at each sample count, for both quantisers

    Also returns, for each quantiser and Delta, the sums of gamma^2 V^2, of
    gamma^2 and of gamma V, which the spread law needs.
    """
    rng = np.random.default_rng([seed, 1])
    phase = rng.uniform(0, 2 * np.pi)
    estimators = [Estimator() for _ in QUANTISERS]
    squared = np.zeros((len(QUANTISERS), 3))
    found = np.zeros((len(QUANTISERS), len(counts), 3))

    done = 0
    for row, target in enumerate(counts):
        while done < target:
            end = min(done + CHUNK, target)
            n = np.arange(done, end)
            x = OFFSET + AMPLITUDE * np.sin(2 * np.pi * frequency * n + phase)
            codes = thermometer_to_abc(flash(x))
            p = 2 * rng.integers(0, 2, size=(len(n), 3), dtype=np.int8) - 1
            vres = residue(eps, codes, p, G * x - codes.sum(axis=1))

            coarse = quantise(vres)
            gamma = gammas(codes)[:, :3].astype(float)
            for index, value in enumerate((coarse, three_level(coarse, rng))):
                estimators[index].update(value, codes, p)
                squared[index] += np.einsum("i,ij->j", value * value, gamma * gamma)
            done = end
        for index, estimator in enumerate(estimators):
            found[index, row] = estimator.deltas()

    sums = np.stack([[e.gamma_power, e.gamma_residue] for e in estimators])
    return found, np.concatenate([squared[:, np.newaxis, :], sums], axis=1), done


def law_sigma(sums, total, count):
    """Spread of (6) from the term P_i gamma_i V alone, in LSB

    G sqrt(E{g^2 V^2} / N) / (E{g^2} + E{g V}), with the expectations from
    sums over `total` samples, for N = count.
    """
    squared, power, residue_sum = sums / total
    return G * np.sqrt(squared / count) / (power + residue_sum) / LSB


def study(runs, counts, jobs, frequency=FREQUENCY, first_seed=1):
    truth = deltas(EPSILON)
    started = time.perf_counter()
    with Pool(jobs) as pool:
        results = pool.starmap(run, [(first_seed + r, counts, frequency) for r in range(runs)])
    elapsed = time.perf_counter() - started

    found = np.stack([r[0] for r in results])
    errors = (found - truth) / LSB
    sums = sum(r[1] for r in results)
    samples = sum(r[2] for r in results)
    return errors, (sums, samples), elapsed, truth


def report(command, errors, moments, elapsed, truth, counts, jobs, frequency):
    sums, samples = moments
    lines = [
        f"# Estimator study, written by {command}",
        f"# epsilon C1..C4 {', '.join(f'{e:+.1e}' for e in EPSILON)}, Delta1..3 {', '.join(f'{d:+.1e}' for d in truth)}",
        f"# input {OFFSET} + {AMPLITUDE} sin, at {frequency:.10f} of the sample rate, LSB 2/2^{BITS} of VREF for both quantisers",
        f"# {errors.shape[0]} runs, mean and std over runs, run1 the first run's signed error",
        "# sigma_law is G sqrt(E{g^2 V^2} / N) / (E{g^2} + E{g V}), the spread from the residue term P_i gamma_i V alone",
        "quantiser        delta  samples   |mean| LSB  std LSB  |mean|+std  sigma_law    run1",
    ]
    for q, name in enumerate(QUANTISERS):
        for d in range(3):
            for row, count in enumerate(counts):
                e = errors[:, q, row, d]
                mean = abs(e.mean())
                std = e.std(ddof=1)
                law = law_sigma(sums[q], samples, count)[d]
                power = f"2^{int(np.log2(count))}"
                lines.append(f"{name:<16} {d + 1:>5}  {power:<7}  {mean:>10.3f}  {std:>7.3f}  {mean + std:>10.3f}  {law:>9.3f}  {e[0]:>+6.2f}")
    rate = samples / elapsed
    lines.append(f"samples per second {rate:.3e} on {jobs} jobs, {rate / jobs:.3e} per job ({samples} samples in {elapsed:.1f} s)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=int, default=20)
    parser.add_argument("--first-log2", type=int, default=14)
    parser.add_argument("--max-log2", type=int, default=24)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="input frequency as a fraction of the sample rate")
    parser.add_argument("--out", help="file for the report, besides standard output")
    args = parser.parse_args(argv)
    if args.runs < 2 or args.jobs < 1:
        parser.error("need at least two runs and one job")
    if not 0 < args.frequency < 0.5:
        parser.error(f"input frequency {args.frequency} is not between 0 and half the sample rate")
    try:
        counts = checkpoints(args.first_log2, args.max_log2)
    except ModelError as error:
        parser.error(str(error))

    errors, moments, elapsed, truth = study(args.runs, counts, args.jobs, args.frequency)
    command = (
        f"python -m north_shuffle.model.study --runs {args.runs} --first-log2 {args.first_log2}"
        f" --max-log2 {args.max_log2} --jobs {args.jobs} --frequency {args.frequency!r}"
    )
    text = report(command, errors, moments, elapsed, truth, counts, args.jobs, args.frequency)
    print(text, end="")
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
