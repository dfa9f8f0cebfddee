"""Op-amp sizing study on a fake ngspice: corners, storage, progress, report, two workers"""

import importlib.util
import multiprocessing
import os
import sys
import types
from dataclasses import dataclass
from pathlib import Path

import optuna
import pytest
from optuna.trial import TrialState

import north_shuffle.sizing as sizing
from north_shuffle.sizing.figures import CONSTRAINTS, GarbledOutput


def standin_corners(module):
    @dataclass(frozen=True)
    class Corner:
        name: str
        process: str
        vdd: float
        temp: float
        res: str
        cap: str

    module.Corner = Corner
    module.STUDY = (
        Corner("tt", "tt", 1.3, 27.0, "typical", "typical"),
        Corner("ss_cold_low", "ss", 1.1, -40.0, "high", "high"),
        Corner("ss_hot_low", "ss", 1.1, 125.0, "high", "high"),
        Corner("ff_hot_high", "ff", 1.5, 125.0, "low", "low"),
        Corner("ff_cold_high", "ff", 1.5, -40.0, "low", "low"),
        Corner("ff_hot_low", "ff", 1.1, 125.0, "low", "low"),
    )
    module.CROSSINGS = ()
    module.by_name = lambda name: next(corner for corner in module.STUDY if corner.name == name)


def standin_space(module):
    module.TOPOLOGIES = ("fc", "cl", "nf", "xc")

    def suggest(trial):
        topology = trial.suggest_categorical("topology", module.TOPOLOGIES)
        return topology, {"w": trial.suggest_float("w", 1.0, 10.0), "l": trial.suggest_float("l", 0.15, 1.0)}

    module.suggest = suggest


def standin_deck(module):
    class RunError(Exception):
        pass

    def run_corner(*args, **kwargs):
        raise RunError("stand-in deck has no circuit")

    module.RunError = RunError
    module.IBIAS = ("8u", "12u")
    module.run_corner = run_corner


# Throwaway stand-ins, only for as long as the real modules are not written.
for name, build in (("corners", standin_corners), ("space", standin_space), ("deck", standin_deck)):
    if importlib.util.find_spec(f"north_shuffle.sizing.{name}") is None:
        module = types.ModuleType(f"north_shuffle.sizing.{name}")
        build(module)
        sys.modules[module.__name__] = module
        setattr(sizing, name, module)

from north_shuffle.sizing import corners, deck, space, study  # noqa: E402


def level_of(params):
    return sum(value for value in params.values() if isinstance(value, (int, float))) % 1.0


def stdout(level):
    """A passing ngspice log but for gain and current, which follow the parameters"""
    figures = {
        "idd_ma": [0.5 + 0.4 * level],
        "vocm_v": [0.55],
        "gain_db": [70.0 + 10.0 * level + k for k in range(9)],
        "beta": [0.25],
        "cin_ff": [50.0],
        "crossover_mhz": [100.0],
        "pm_deg": [70.0],
        "settle_ns": [15.0, 16.0],
        "noise_uvrms": [100.0],
        "pair_margin_v": [0.2],
        "tail_margin_v": [0.2],
        "pair_ic": [5.0],
        "tran_points": [1000.0],
    }
    lines = ["Circuit: opamp"] + [f"{name} = {value!r}" for name, values in figures.items() for value in values]
    return "\n".join(lines + ["Stack = 0 bytes."]) + "\n"


def fake_ngspice(markers, fail=(), garble=(), crash=()):
    """run_corner that writes a marker per trial and corner, and fails it if it is written twice"""
    markers.mkdir(parents=True, exist_ok=True)

    def run_corner(folder, topology, params, corner, ibias=deck.IBIAS, root=None):
        with open(markers / f"{folder.parent.parent.name}_{folder.parent.name}_{corner.name}", "x") as handle:
            handle.write(str(os.getpid()))
        if corner.name in crash:
            raise ValueError("not a run error")
        if corner.name in fail:
            raise deck.RunError("ngspice exited 1")
        text = stdout(level_of(params))
        if corner.name in garble:
            text = text.replace("pm_deg = 70.0", "pm_deg = nan")
        return {bias: text for bias in ibias}

    return run_corner


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def install(**kwargs):
        monkeypatch.setattr(deck, "run_corner", fake_ngspice(tmp_path / "markers", **kwargs))
        monkeypatch.setattr(study, "check_tools", lambda: None)
        return tmp_path / "markers"

    return install


def arguments(tmp_path, *more):
    return ["--storage", f"sqlite:///{tmp_path}/study.db", "--out", str(tmp_path / "runs"), *more]


def load(tmp_path, name="opamp"):
    return optuna.load_study(study_name=name, storage=f"sqlite:///{tmp_path}/study.db")


def test_corners_run_in_their_own_folders_in_parallel_or_in_turn(fake, tmp_path):
    fake(fail=("ss_hot_low",), garble=("ff_cold_high",))
    params = {"w": 2.0, "l": 0.25}
    parallel = study.run_trial(tmp_path / "parallel", "fc", params, corners.STUDY, jobs=6)
    sequential = study.run_trial(tmp_path / "sequential", "fc", params, corners.STUDY, jobs=6, sequential=True)

    assert set(parallel) == {(corner.name, bias) for corner in corners.STUDY for bias in deck.IBIAS}
    assert set(sequential) == set(parallel)
    for place, outcome in parallel.items():
        if place[0] == "ss_hot_low":
            assert isinstance(outcome, deck.RunError)
        elif place[0] == "ff_cold_high":
            assert isinstance(outcome, GarbledOutput)
            assert isinstance(sequential[place], GarbledOutput)
        else:
            assert outcome == sequential[place]
            assert outcome["gain_db"][0] == 72.5
    assert (tmp_path / "parallel" / "tt" / "12u.stdout").read_text() == stdout(0.25)
    assert (tmp_path / "sequential" / "ff_hot_low" / "8u.stdout").is_file()


def test_study_records_runs_prints_progress_and_reports_from_storage(fake, tmp_path, capsys):
    fake()
    report = tmp_path / "report.txt"
    study.main(arguments(tmp_path, "--trials", "4", "--report", str(report)))
    out = capsys.readouterr().out.splitlines()
    progress = [line for line in out if line.startswith("trial ")]
    assert [line.split(" done")[0] for line in progress] == [f"trial {n}/4" for n in range(4)]
    assert all(", best feasible current " in line and ", best gain " in line for line in progress)
    assert out[-1] == f"report written to {report}"

    stored = load(tmp_path)
    trials = stored.get_trials(states=(TrialState.COMPLETE,))
    assert [trial.number for trial in trials] == [0, 1, 2, 3]
    for trial in trials:
        assert len(trial.user_attrs["constraints"]) == len(CONSTRAINTS)
        assert len(trial.user_attrs["runs"]) == 2 * len(corners.STUDY)
        assert len(trial.user_attrs["runs"]["tt 8u"]["figures"]["gain_db"]) == 9
        assert trial.user_attrs["topology"] in space.TOPOLOGIES
        assert (tmp_path / "runs" / f"trial_{trial.number:05d}" / "ss_cold_low" / "8u.stdout").is_file()

    first, text = report.read_text().split("\n", 1)
    assert first.startswith("# generated by python -m north_shuffle.sizing.study --report from sqlite:///")
    assert text.startswith("# Op-amp sizing study opamp: 4 trials, 4 complete")
    for constraint in CONSTRAINTS:
        assert constraint.rule in text
    assert "best feasible" in text
    for topology in space.TOPOLOGIES:
        assert f"{topology}, best by gain: trial" in text or f"{topology}: no complete trial" in text

    # a full study runs nothing more
    study.main(arguments(tmp_path, "--trials", "4"))
    assert "has 4 trials of 4, none to run" in capsys.readouterr().out
    assert len(load(tmp_path).trials) == 4


def test_progress_line_says_none_yet_and_names_the_best():
    assert study.progress_line(0, 300, []) == "trial 0/300 done, best feasible current none yet, best gain none yet"

    def trial(number, value, feasible, gain, violation):
        made = optuna.trial.create_trial(
            value=value,
            user_attrs={"feasible": feasible, "worst": {"gain": {"value": gain, "violation": violation}}},
        )
        made.number = number
        return made

    trials = [trial(0, 0.9, True, 74.0, -0.01), trial(1, 0.8, False, 71.3, 0.02), trial(4, 0.842, True, 76.0, -0.04), trial(9, 1e3, False, None, 1e3)]
    line = study.progress_line(12, 300, trials)
    assert line == "trial 12/300 done, best feasible current 0.842 mA (trial 4), best gain 76.0 dB (trial 4)"


def test_failed_corner_leaves_no_feasible_trial(fake, tmp_path, capsys):
    fake(fail=("ff_hot_low",))
    report = tmp_path / "report.txt"
    study.main(arguments(tmp_path, "--trials", "3", "--report", str(report)))
    progress = [line for line in capsys.readouterr().out.splitlines() if line.startswith("trial ")]
    assert all("best feasible current none yet, best gain none yet" in line for line in progress)
    for trial in load(tmp_path).trials:
        assert trial.state == TrialState.COMPLETE
        assert not trial.user_attrs["feasible"]
        assert trial.value >= 1e3
        assert trial.user_attrs["runs"]["ff_hot_low 12u"] == {"error": "RunError: ngspice exited 1"}
    text = report.read_text()
    assert "best feasible: none" in text
    assert "2 runs without figures, objective " in text
    assert "reason: ff_hot_low 8u: RunError: ngspice exited 1" in text


def test_crash_fails_the_trial_and_the_command(fake, tmp_path):
    fake(crash=("tt",))
    with pytest.raises(ValueError, match="not a run error"):
        study.main(arguments(tmp_path, "--trials", "3"))
    assert [trial.state for trial in load(tmp_path).trials] == [TrialState.FAIL]


def test_fixed_topology(fake, tmp_path):
    fake()
    topology = space.TOPOLOGIES[-1]
    study.main(arguments(tmp_path, "--trials", "3", "--topology", topology, "--study-name", "focused"))
    assert [trial.params["topology"] for trial in load(tmp_path, "focused").trials] == [topology] * 3
    with pytest.raises(SystemExit):
        study.main(arguments(tmp_path, "--topology", "no_such_topology"))


def test_timing_runs_the_same_trials_both_ways(fake, tmp_path, capsys):
    markers = fake()
    study.main(arguments(tmp_path, "--timing", "2"))
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("# timing of 2 trials from seed 1")
    assert [line.split()[0] for line in out[2:5]] == ["0", "1", "total"]
    assert out[5].startswith("sequential / parallel ")
    for mode in ("parallel", "sequential"):
        assert (tmp_path / "runs" / f"timing_{mode}" / "trial_00001" / "tt" / "8u.stdout").is_file()
    assert len(list(markers.iterdir())) == 2 * 2 * len(corners.STUDY)


def worker(argv):
    study.main(argv)


def test_two_workers_share_twelve_trials(fake, tmp_path):
    markers = fake()
    # fork keeps the fake in both workers; each gets its own seed
    context = multiprocessing.get_context("fork")
    workers = [context.Process(target=worker, args=(arguments(tmp_path, "--trials", "12", "--seed", str(seed)),)) for seed in (1, 2)]
    for process in workers:
        process.start()
    for process in workers:
        process.join()
    assert [process.exitcode for process in workers] == [0, 0]

    trials = load(tmp_path).trials
    complete = [trial.number for trial in trials if trial.state == TrialState.COMPLETE]
    assert sorted(complete) == list(range(12))
    # a worker that lost the race for the last trial leaves it pruned, not run
    assert all(trial.state == TrialState.PRUNED and not trial.params for trial in trials if trial.number >= 12)

    # a marker written twice would have crashed its worker
    written = sorted(path.name for path in markers.iterdir())
    assert written == sorted(f"runs_trial_{n:05d}_{corner.name}" for n in range(12) for corner in corners.STUDY)
    pids = {path.read_text() for path in markers.iterdir()}
    print(f"\n{len(trials)} trials in storage, workers {sorted(pids)}")
