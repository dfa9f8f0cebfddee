# north-shuffle: build every GDS and netlist, test, and sign off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := bootstrap comparator comparator_225 comparator_75 capdac
GDS := $(CELLS:%=build/gds/%.gds)
CONFIG := signoff/mdac.toml

.PHONY: all install gds guard netlists test signoff picture study sizing clean

all: signoff

# Python packages of pyproject.toml, in a venv of the project
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

gds: $(GDS)

# PYTHONPATH makes a generator import the package of its own tree, not the one the
# editable install points at, so that a planted fault in a copy is really built.
build/gds/%.gds: cells/%.py $(wildcard north_shuffle/layout/*.py) $(VENV)/.installed
	@mkdir -p build/gds
	PYTHONPATH=. $(PY) cells/$*.py $@

# the comparator's threshold variants come from one generator
build/gds/comparator_%.gds: cells/comparator.py $(wildcard north_shuffle/layout/*.py) $(VENV)/.installed
	@mkdir -p build/gds
	PYTHONPATH=. $(PY) cells/comparator.py $@

# guard rings of every built cell with MOS devices (capdac has none, and the check refuses a cell
# without them); the bootstrap's isolated and boosted wells have their own nets
GUARDED := $(filter-out capdac,$(CELLS))
WELLS_bootstrap := --well BOT --well TOP
guard: gds
	$(foreach cell,$(GUARDED),PYTHONPATH=. $(PY) -m north_shuffle.checks.guard_ring build/gds/$(cell).gds $(WELLS_$(cell)) &&) true

# extracted netlists, as signoff simulates them
netlists: gds
	signoff extract $(CONFIG) $(CELLS)

test: install
	$(PY) -m pytest -q
	$(MAKE) guard

signoff: gds
	signoff run $(CONFIG)

# layout pictures for the docs, from the built GDS
picture: gds
	@mkdir -p build/picture
	$(foreach cell,$(CELLS),klayout -zz -r doc/picture.py -rd gds=build/gds/$(cell).gds -rd png=doc/$(cell).png &&) true

# estimator study against the paper's Fig. 4, outside CI
JOBS ?= 2
study: install
	$(PY) -m north_shuffle.model.study --runs 20 --first-log2 14 --max-log2 28 --jobs $(JOBS) --out doc/estimator_study.txt

# op-amp sizing study outside CI, about 90 minutes on two cores
sizing: install
	$(PY) -m north_shuffle.sizing.study --trials 190 --seed 1 --jobs $(JOBS) --enqueue north_shuffle/sizing/start.json --report build/sizing/study_report.txt

clean:
	rm -rf build
