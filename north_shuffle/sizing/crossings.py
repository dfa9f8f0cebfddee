"""The best trials of a study at the crossings, and the chosen sizing's W/2 variant

    python -m north_shuffle.sizing.crossings --storage URL [--count 10] [--jobs 6] --out FILE
    python -m north_shuffle.sizing.crossings --half-width [--corner ss_hot_low] --out FILE

The crossings are the corners of the plan that CI does not run. Each trial is judged
by the same figures as in the study, one line for each corner and bias.
"""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import optuna

from . import corners, deck, space
from .choose import read_sizing
from .figures import GarbledOutput, collapse, parse

COLUMNS = ("gain_db", "crossover_mhz", "pm_deg", "settle_ns", "idd_ma", "noise_uvrms", "pair_margin_v", "tail_margin_v", "vocm_v")


def ranked(study, count):
    """The trials to run: feasible ones by current, then the rest by their summed violation"""
    done = [trial for trial in study.trials if "constraints" in trial.user_attrs]

    def key(trial):
        violation = sum(max(0.0, value) for value in trial.user_attrs["constraints"])
        return (0 if trial.user_attrs.get("feasible") else 1, violation, trial.value or 0.0, trial.number)

    return sorted(done, key=key)[:count]


def row(label, corner, ibias, text):
    try:
        figures = collapse(parse(text), ibias)
    except GarbledOutput as error:
        return f"{label:>8}  {corner:<13} {ibias:>4}  no figures: {error}"
    cells = []
    for name in COLUMNS:
        value = figures.get(name)
        cells.append(f"{value:>9.3f}" if value is not None else f"{'':>9}")
    return f"{label:>8}  {corner:<13} {ibias:>4}  " + " ".join(cells)


def header():
    return f"{'trial':>8}  {'corner':<13} {'bias':>4}  " + " ".join(f"{name[:9]:>9}" for name in COLUMNS)


def run_rows(label, folder, topology, params, places, jobs):
    def one(corner):
        try:
            outputs = deck.run_corner(folder / corner.name, topology, params, corner)
        except deck.RunError as error:
            return [f"{label:>8}  {corner.name:<13}  ngspice failed: {error}"]
        return [row(label, corner.name, ibias, text) for ibias, text in outputs.items()]

    with ThreadPoolExecutor(jobs) as pool:
        return [line for lines in pool.map(one, places) for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--storage")
    parser.add_argument("--study-name", default="opamp")
    parser.add_argument("--count", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--half-width", action="store_true", help="the chosen sizing with the input pair's W halved")
    parser.add_argument("--corner", default="ss_hot_low")
    parser.add_argument("--work", default="build/sizing/crossings")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    work = Path(args.work)

    lines = [header()]
    if args.half_width:
        topology, params = read_sizing()
        halved = dict(params, kw1=0.5)
        corner = [corners.by_name(args.corner)]
        lines += run_rows("chosen", work / "chosen", topology, params, corner, 1)
        lines += run_rows("W/2", work / "half", topology, halved, corner, 1)
    else:
        if not args.storage:
            parser.error("--storage is needed for the crossings")
        study = optuna.load_study(study_name=args.study_name, storage=args.storage)
        for trial in ranked(study, args.count):
            values = dict(trial.params)
            topology = values.pop("topology")
            params = space.netlist_params(topology, values)
            label = f"{trial.number}{topology}"
            lines += run_rows(label, work / f"trial_{trial.number:05d}", topology, params, corners.CROSSINGS, args.jobs)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"written {args.out}")


if __name__ == "__main__":
    main()
