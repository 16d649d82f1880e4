# gigaslice: generated APCDP domino cells for IHP SG13G2.
#   make all    set up, tune the sizes (the main job), then generate every cell, the slice
#               and the array, run the kit's DRC and LVS, extract and simulate, build the
#               views and route a block with them (make block)
#   make test   the test suite (CI runs this through .ci/run)
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# progress lines reach a log as they are printed, not when Python's buffer fills
export PYTHONUNBUFFERED := 1
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all setup tools tune cells drc lvs report pictures pex sim originality views views-check pincheck resim block fixture sync targets release mult mult-block robust test clean

all: setup tune robust cells drc lvs pex sim views resim block fixture originality pictures mult targets

# First the Python (3.11 to 3.13, the first python3 on the PATH), the Debian packages of the
# toolchain installed when missing, and every tool and folder checked: one line per missing one
# (gigaslice/toolcheck.py). klayout-pex (the cross-check of Magic's extraction) needs Python 3.12
# or later: scripts/kpex_python.sh picks one (KPEX_PYTHON, else PATH, else pyenv) and says which.
setup: tools $(VENV)/.done .venv-kpex/.done
tools:
	python3 -m gigaslice.toolcheck
$(VENV)/.done: requirements.txt | tools
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@
.venv-kpex/.done: | tools
	py=$$(scripts/kpex_python.sh) && rm -rf .venv-kpex && $$py -m venv .venv-kpex
	.venv-kpex/bin/pip install -q --disable-pip-version-check klayout-pex==0.6.12
	touch $@

tune: setup
	$(PY) -m gigaslice tune
cells: setup
	$(PY) -m gigaslice cells
drc: setup
	$(PY) -m gigaslice drc
lvs: setup
	$(PY) -m gigaslice lvs
pex: setup
	$(PY) -m gigaslice pex
sim: setup
	$(PY) -m gigaslice sim
views: setup
	$(PY) -m gigaslice views
views-check: setup
	$(PY) -m gigaslice views-check
# every signal pin's Via1 access on the routing tracks, from the LEF: fails while a pin is short
# (make views writes its report, reports/pin_access.md)
pincheck: setup
	$(PY) -m gigaslice pincheck
# the Liberty against a gate-driven re-simulation: tests/cases/liberty_resim.csv
resim: setup
	$(PY) -m gigaslice resim
block: setup
	$(PY) -m gigaslice block
# the routing fixture: every cell several times, abutted in every orientation, through the
# block's flow with the project's tracks; router violations, kit DRC, LVS (reports/fixture.md)
fixture: setup
	$(PY) -m gigaslice fixture
# the synchronous reference in the kit's cells (sync/): flow, sign-off, timing, energy per data
# set, the fastest period that closes; reports/sync.md, tests/cases/sync_energy.csv.
# SYNC_PERIOD=<ns> sets the clock (default 2.0). About 1.5 h on 2 cores.
sync: setup
	$(PY) -m gigaslice sync --fastest
# the multipliers (gigaslice/mult/, docs/multiplier.md), stage by stage: the design description's
# netlists, counts, golden check and new cells' schematic checks; the APCDP and lookahead-style
# layouts (tiled placement, routed, kit DRC and LVS), their Magic extraction, the extracted
# benches at typ and slow (tests/cases/multiplier_energy.csv, reports/multiplier.md) and the
# comparison with the synchronous reference of `make sync` (reports/comparison.md)
MULT_STYLES := APCDP,lookahead
mult: setup cells
	$(PY) -m gigaslice.mult views
	$(PY) -m gigaslice.mult counts --doc
	$(PY) -m gigaslice.mult golden
	$(PY) -m gigaslice.mult cells
	$(PY) -m gigaslice.mult block --styles $(MULT_STYLES)
	$(PY) -m gigaslice.mult pex --styles $(MULT_STYLES)
	$(PY) -m gigaslice.mult bench --styles $(MULT_STYLES)
	$(PY) -m gigaslice.mult compare
mult-block: setup cells
	$(PY) -m gigaslice.mult block --styles $(MULT_STYLES)
originality: setup
	$(PY) -m gigaslice originality
report: setup
	$(PY) -m gigaslice report
pictures: setup
	$(PY) -m gigaslice pictures
robust: setup
	$(PY) -m gigaslice robust
targets: setup
	$(PY) -m gigaslice targets
# refused while docs/targets.md holds an unmet row
release: setup
	$(PY) -m gigaslice release

test: setup
	$(PY) -m pytest -q --durations=25 tests

clean:
	rm -rf build
