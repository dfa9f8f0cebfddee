# north-shuffle

A Python library of analog layout primitives for sky130A at reduced supply (1.1 to 1.5 V, -40 to 125 C), and with it a fully differential 3-bit MDAC stage for a pipelined ADC whose capacitor mismatch is calibrated in the background by shuffling four unit capacitors per side. The plan and the specification are in the architecture document the project started from; `doc/` holds our design notes, the datasheets and our table of the design review.

Three cells are built and a fourth is sized. `bootstrap` is the bootstrapped NMOS switch that every mid-rail switch of the stage uses (`doc/design.rst`). `comparator` is the outer flash comparator, with a capacitive threshold of +375 mV, and `comparator_225` and `comparator_75` are its variants (`doc/comparator.rst`). `capdac` is one side's array of the four unit capacitors in common centroid with a ring of dummies, whose extracted weights our Delta check reads into the calibration model (`doc/capdac.rst`). Their DRC, LVS and extraction pass in the sign-off run, and so do the guard rings of the cells with MOS devices in our own check. The op-amp, `opamp`, has four candidate schematics and a multi-corner sizing study on Optuna; its layout is not drawn yet, so signoff holds its rows on the schematic (`doc/opamp_study.rst`). The calibration model is written too: Table 1 of the calibration paper, its equations (2) to (6) and the estimator study (`doc/calibration.rst`). The stage budget of 700 fF units, DAC levels at phi2's rise and the op-amp's noise and headroom rows is in `doc/stage_budget.rst`, with the noise budget as code (`python -m north_shuffle.model.budget`). Everything else of the stage is a row in `signoff/pending`, so the verdict is `SIGNOFF OPEN` and nothing is signed off yet.

## Commands

On a fresh machine of this kind, from the project's root:

| command | what it does |
| --- | --- |
| `make` | installs the Python packages into `.venv`, builds every GDS into `build/gds/`, and runs `signoff run signoff/mdac.toml` |
| `make test` | installs the Python packages into `.venv`, runs the tests, then the guard-ring check on every built cell |

Other targets: `make gds` (layouts only), `make guard` (the guard-ring check, `python -m north_shuffle.checks.guard_ring GDS`, on every cell with MOS devices), `make netlists` (the extracted netlists that signoff simulates, in `build/extracted/`; `.venv/bin/python -m north_shuffle.checks.delta build/extracted/capdac.spice` then prints the Delta check's figures), `make signoff`, `make picture` (the layout pictures in `doc/`), `make study` (the estimator study, 18 minutes with `JOBS=7`, written to `doc/estimator_study.txt`), `make sizing` (the op-amp sizing study, below), `make clean`. CI runs `.ci/run`, which is `make test`, then `make signoff`, then prints `signoff/pending`.

## Tools it needs

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction and the benches at every locked corner. Its last line decides: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice | the benches in `benches/`, run by signoff, and the bench tests |
| KLayout | `make picture`; its Python module runs the guard-ring check |
| Python 3.11 with venv | the generators and the tests |
| the sky130A kit in `$PDK_ROOT` | models, decks and rules; it is the only kit we use |

The Python packages are those of `pyproject.toml`: gdstk, klayout, matplotlib (the op-amp study's plots), numpy, optuna (the op-amp study) and pytest, all installed from PyPI as named; none needed a substitute.

## The op-amp sizing study

`python -m north_shuffle.sizing.study` runs the study: each trial picks a candidate and its sizes, runs one single-threaded batch ngspice job per corner in its own folder under `build/sizing/runs/`, and judges the figures against the op-amp's table. It keeps the study in SQLite (`build/sizing/study.db`) and prints one line a trial.

| option | meaning |
| --- | --- |
| `--trials N` | trials in all, over every worker (190, set from ten timed trials so that a study fits 90 minutes on two cores) |
| `--seed S` | the TPE sampler's seed (1) |
| `--jobs J` | corners run at once (6) |
| `--storage URL` | any Optuna storage (`sqlite:///build/sizing/study.db`) |
| `--enqueue FILE` | starting sizings, run first in a new study (`north_shuffle/sizing/start*.json`) |
| `--topology T` | fix the candidate, for a focused study |
| `--timing N` | time N trials with the corners in parallel, then one after another |
| `--report FILE` | write the study's summary from its storage |

For a study that outgrows one machine, we use Optuna's own distributed mode: every worker runs the same command against one PostgreSQL database, each with its own seed, and the total stays at `--trials`.

```
createdb opamp_study
python -m north_shuffle.sizing.study --storage postgresql://USER@HOST/opamp_study --seed 1 --jobs 6
python -m north_shuffle.sizing.study --storage postgresql://USER@HOST/opamp_study --seed 2 --jobs 6   # on a second machine
```

PostgreSQL needs the `psycopg2` package in the venv, which we do not install by default. `make sizing` runs the four-candidate study. The third attempt, whose trial the schematic uses, ran `--topology fc --enqueue north_shuffle/sizing/start_fc.json` with seed 1 and six jobs, and a second worker with seed 2 and two jobs on the same storage. `python -m north_shuffle.sizing.choose` writes the chosen sizing to `netlist/opamp_sizing.spice`, `python -m north_shuffle.sizing.crossings` runs the best trials at the crossings and the W/2 variant, `python -m north_shuffle.sizing.chosen` runs the chosen sizing at the study corners (its rows' figures, alpha and delta, or with `--units` the sampled noise by unit size), and `python -m north_shuffle.sizing.plots` draws the Bode plot and the step in `doc/opamp/`.

## Layout of the repository

| path | contents |
| --- | --- |
| `north_shuffle/layout/` | rule table, fingered MOS devices, interdigitated pairs and mirrors, MIM unit, unit arrays and common-centroid arrays with dummies, guard rings and the isolated p-well |
| `north_shuffle/checks/` | the guard-ring check and the Delta check |
| `north_shuffle/model/` | Table 1, equations (2) to (6), the estimator and its study, the reader of capacitor weights from an extracted netlist, and the stage's noise budget |
| `cells/` | one generator for each cell; `make` writes `build/gds/CELL.gds` |
| `netlist/` | SPICE schematics, written apart from the layout |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | `mdac.toml`, the locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds our own inputs, `tests/fixtures/` files from elsewhere, `tests/faults/` the planted faults |
| `doc/` | design notes, calibration model notes and study report, design review table, layout pictures |
