"""Op-amp sizing study: Optuna trials over topologies, one ngspice job per corner

    python -m north_shuffle.sizing.study [--trials 300] [--seed 1] [--jobs 6]
        [--storage sqlite:///build/sizing/study.db] [--study-name opamp]
        [--out build/sizing/runs] [--topology T] [--sequential]
        [--timing N] [--report FILE]

Each trial picks a topology and its parameters, runs every study corner in its
own folder OUT/trial_NNNNN/CORNER (one thread and one ngspice job at a time per
corner, --jobs corners at once) and judges the figures. Several workers may
share one storage: the study stops at --trials trials in all, whatever their
state. Workers on one storage should each get their own --seed, or their first
random trials repeat each other. Trial numbers are Optuna's, from 0.
"""

import argparse
import json
import fcntl
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import asdict
from pathlib import Path

import optuna
from optuna.trial import TrialState

from . import corners, deck, space
from .figures import BY_NAME, CONSTRAINTS, OBJECTIVE, VIOLATED, GarbledOutput, StoredFailure, describe, judge, parse

TRIALS = 190


def check_tools():
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice is not on the PATH")


def corner_results(folder, topology, params, corner):
    """{(corner name, ibias): parsed figures or the run's error} of one corner"""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        outputs = deck.run_corner(folder, topology, params, corner)
    except deck.RunError as error:
        return {(corner.name, ibias): error for ibias in deck.IBIAS}

    found = {}
    for ibias, text in outputs.items():
        (folder / f"{ibias}.stdout").write_text(text)
        try:
            found[(corner.name, ibias)] = parse(text)
        except GarbledOutput as error:
            found[(corner.name, ibias)] = error
    return found


def run_trial(folder, topology, params, study_corners, jobs, sequential=False):
    def one(corner):
        return corner_results(folder / corner.name, topology, params, corner)

    if sequential:
        outcomes = [one(corner) for corner in study_corners]
    else:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(one, study_corners))

    results = {}
    for outcome in outcomes:
        results.update(outcome)
    return results


def record(trial, topology, results, verdict):
    """Everything the report needs, as user attributes of the trial"""
    runs = {}
    for (corner, ibias), outcome in results.items():
        key = f"{corner} {ibias}"
        runs[key] = {"error": describe(outcome)} if isinstance(outcome, BaseException) else {"figures": outcome}
    trial.set_user_attr("topology", topology)
    trial.set_user_attr("runs", runs)
    trial.set_user_attr("constraints", list(verdict.constraints))
    trial.set_user_attr("feasible", verdict.feasible)
    trial.set_user_attr("reasons", verdict.reasons)
    trial.set_user_attr("worst", {name: asdict(worst) for name, worst in verdict.worst.items()})


def stored_results(trial):
    results = {}
    for key, outcome in trial.user_attrs.get("runs", {}).items():
        corner, ibias = key.split(" ")
        results[(corner, ibias)] = StoredFailure(outcome["error"]) if "error" in outcome else outcome["figures"]
    return results


def evaluator(total, out, jobs, sequential):
    def evaluate(trial):
        # MaxTrialsCallback counts only after a trial, so two workers that finish at once
        # may both start one more. The storage numbers trials one by one, so the one
        # numbered past the total is left pruned, never run.
        if trial.number >= total:
            raise optuna.TrialPruned(f"not run, the study has its {total} trials")
        topology, params = space.suggest(trial)
        results = run_trial(out / f"trial_{trial.number:05d}", topology, params, corners.STUDY, jobs, sequential)
        verdict = judge(results)
        record(trial, topology, results, verdict)
        return verdict.objective

    return evaluate


def constraints_of(trial):
    # a trial left pruned has no figures
    return trial.user_attrs.get("constraints", [VIOLATED] * len(CONSTRAINTS))


def make_sampler(seed, topology=None):
    sampler = optuna.samplers.TPESampler(seed=seed, constraints_func=constraints_of)
    if topology is None:
        return sampler
    return optuna.samplers.PartialFixedSampler({"topology": topology}, sampler)


def gain_of(trial):
    worst = trial.user_attrs.get("worst", {}).get("gain")
    if worst is None or worst["value"] is None:
        return None
    return worst


def progress_line(number, total, trials):
    feasible = [trial for trial in trials if trial.user_attrs.get("feasible")]
    best = min(feasible, key=lambda trial: (trial.value, trial.number), default=None)
    current = f"{best.value:.3f} mA (trial {best.number})" if best else "none yet"

    judged = [trial for trial in trials if gain_of(trial)]
    top = min(judged, key=lambda trial: (gain_of(trial)["violation"], trial.number), default=None)
    gain = f"{gain_of(top)['value']:.1f} dB (trial {top.number})" if top else "none yet"
    return f"trial {number}/{total} done, best feasible current {current}, best gain {gain}"


def progress(total):
    def show(study, trial):
        if trial.state == TrialState.PRUNED:
            print(f"trial {trial.number}/{total} not run, the study has its {total} trials", flush=True)
            return
        complete = study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))
        print(progress_line(trial.number, total, complete), flush=True)

    return show


def timing(args, count):
    """Time of each of `count` trials with parallel corners, then sequential, from one seed"""
    times, params = {}, {}
    for mode in ("parallel", "sequential"):
        study = optuna.create_study(direction="minimize", sampler=make_sampler(args.seed, args.topology))
        evaluate = evaluator(count, Path(args.out) / f"timing_{mode}", args.jobs, mode == "sequential")
        times[mode] = []
        for _ in range(count):
            trial = study.ask()
            started = time.perf_counter()
            value = evaluate(trial)
            times[mode].append(time.perf_counter() - started)
            study.tell(trial, value)
        params[mode] = [trial.params for trial in study.trials]

    if params["parallel"] != params["sequential"]:
        raise SystemExit("timing: the two passes drew different parameters from one seed")

    lines = [
        f"# timing of {count} trials from seed {args.seed}, {len(corners.STUDY)} corners:"
        f" parallel on {args.jobs} threads, then one after another",
        "trial  parallel s  sequential s",
    ]
    for number, (parallel, sequential) in enumerate(zip(times["parallel"], times["sequential"])):
        lines.append(f"{number:>5}  {parallel:>10.2f}  {sequential:>12.2f}")
    parallel, sequential = sum(times["parallel"]), sum(times["sequential"])
    lines.append(f"total  {parallel:>10.2f}  {sequential:>12.2f}")
    lines.append(f"sequential / parallel {sequential / parallel:.2f}")
    return "\n".join(lines) + "\n"


def trial_block(title, trial, verdict):
    state = "feasible" if verdict.feasible else "infeasible"
    current = f"current {verdict.objective:.4g} mA"
    if verdict.failed:
        current = f"{len(verdict.failed)} runs without figures, objective {verdict.objective:.4g} with the penalty"
    lines = [f"{title}: trial {trial.number}, topology {trial.user_attrs.get('topology')}, {state}, {current}"]
    parameters = ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}" for name, value in trial.params.items())
    lines.append(f"  parameters: {parameters}")
    lines.append(f"  {'constraint':<20} {'worst figure':<28} {'limit':<13} {'where':<18} violation")
    for constraint in CONSTRAINTS:
        worst = verdict.worst[constraint.name]
        where = f"{worst.corner} {worst.ibias}"
        if worst.value is None:
            lines.append(f"  {constraint.name:<20} {'no figures':<28} {'':<13} {where:<18} {worst.violation:+.4g}")
            continue
        unit = BY_NAME[constraint.figure].unit
        figure = f"{constraint.figure} {worst.value:.4g} {unit}".strip()
        limit = f"{constraint.sense} {worst.limit:.4g}"
        lines.append(f"  {constraint.name:<20} {figure:<28} {limit:<13} {where:<18} {worst.violation:+.4f}")
    lines += [f"  reason: {reason}" for reason in verdict.reasons]
    return lines


def report(study):
    """Summary of a study, from its storage alone"""
    trials = study.get_trials(deepcopy=False)
    complete = [trial for trial in trials if trial.state == TrialState.COMPLETE]
    verdicts = {trial.number: judge(stored_results(trial)) for trial in complete}
    feasible = [trial for trial in complete if verdicts[trial.number].feasible]

    lines = [
        f"# Op-amp sizing study {study.study_name}: {len(trials)} trials, {len(complete)} complete, {len(feasible)} feasible",
        "# each constraint is judged where it is hardest; violation is the miss in the figure's unit"
        " over the limit, at most 0 where met",
        f"{'constraint':<20} {'rule':<56} {'corners':<36} biases",
    ]
    for constraint in CONSTRAINTS:
        lines.append(f"{constraint.name:<20} {constraint.rule:<56} {constraint.where:<36} {' '.join(constraint.biases)}")
    lines += [f"objective: {OBJECTIVE.rule}", ""]

    best = min(feasible, key=lambda trial: (verdicts[trial.number].objective, trial.number), default=None)
    if best:
        lines += trial_block("best feasible", best, verdicts[best.number])
    else:
        lines.append("best feasible: none")

    # best by the gain constraint, each topology
    seen = [trial.user_attrs.get("topology") for trial in complete]
    topologies = list(space.TOPOLOGIES) + sorted({name for name in seen if name not in space.TOPOLOGIES})
    for topology in topologies:
        lines.append("")
        candidates = [trial for trial in complete if trial.user_attrs.get("topology") == topology]
        if not candidates:
            lines.append(f"{topology}: no complete trial")
            continue
        top = min(candidates, key=lambda trial: (verdicts[trial.number].worst["gain"].violation, trial.number))
        lines += trial_block(f"{topology}, best by gain", top, verdicts[top.number])
    return "\n".join(lines) + "\n"


@contextmanager
def storage_lock(url):
    """Held while a worker opens the storage

    Two workers that create the tables of a new SQLite file at once collide
    ("table studies already exists"), so they take turns on a lock file beside it.
    """
    if not url.startswith("sqlite:///"):
        yield
        return
    path = Path(url[len("sqlite:///"):])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(path.name + ".lock"), "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trials", type=int, default=TRIALS, help="trials of the study in all, over every worker")
    parser.add_argument("--seed", type=int, default=1, help="sampler seed; give each worker its own")
    parser.add_argument("--jobs", type=int, default=6, help="corners run at once")
    parser.add_argument("--storage", default="sqlite:///build/sizing/study.db")
    parser.add_argument("--study-name", default="opamp")
    parser.add_argument("--out", default="build/sizing/runs", help="run folders, OUT/trial_NNNNN/CORNER")
    parser.add_argument("--topology", help="fix the topology, for a focused study")
    parser.add_argument("--sequential", action="store_true", help="run the corners one after another")
    parser.add_argument("--timing", type=int, metavar="N", help="time N trials with parallel, then sequential corners")
    parser.add_argument("--report", metavar="FILE", help="write a summary of the study from its storage")
    parser.add_argument("--enqueue", metavar="FILE", help="JSON list of starting sizings, run first in a new study")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.jobs < 1:
        parser.error("need at least one trial and one job")
    if args.timing is not None and args.timing < 1:
        parser.error("--timing needs at least one trial")
    if args.topology is not None and args.topology not in space.TOPOLOGIES:
        parser.error(f"topology {args.topology} is not one of {', '.join(space.TOPOLOGIES)}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    if args.timing:
        check_tools()
        print(timing(args, args.timing), end="", flush=True)
        return

    with storage_lock(args.storage):
        study = optuna.create_study(
            study_name=args.study_name,
            storage=args.storage,
            sampler=make_sampler(args.seed, args.topology),
            direction="minimize",
            load_if_exists=True,
        )
    taken = len(study.get_trials(deepcopy=False))
    if args.enqueue and taken == 0:
        for params in json.loads(Path(args.enqueue).read_text()):
            study.enqueue_trial(params)
    if taken < args.trials:
        check_tools()
        evaluate = evaluator(args.trials, Path(args.out), args.jobs, args.sequential)
        callbacks = [optuna.study.MaxTrialsCallback(args.trials, states=None), progress(args.trials)]
        study.optimize(evaluate, n_trials=args.trials, callbacks=callbacks)
    else:
        print(f"study {args.study_name} has {taken} trials of {args.trials}, none to run", flush=True)

    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(f"# generated by python -m north_shuffle.sizing.study --report from {args.storage}\n" + report(study))
        print(f"report written to {args.report}", flush=True)


if __name__ == "__main__":
    main()
