# ==============================================================================
# Makefile              luarin-mdll commands
# ==============================================================================

VENV    := build/venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: test pytest signoff loop-tt dcc-50 pending venv

# python environment
# Every target that runs Python depends on the stamp, so each README command works in a fresh clone.
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

# test command
test: pytest signoff

pytest: $(VENV)/.stamp
	$(PY) -m pytest -q tests

signoff: $(VENV)/.stamp
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

# main job
loop-tt: $(VENV)/.stamp
	$(SIGNOFF) sim signoff/mdll.toml loop --corner tt_025c
	$(PY) -m luarin.plot_lock build/signoff/mdll.sim.loop/spec/loop/tt_025c_ndiv_14 \
	    build/signoff/mdll.sim.loop/spec/loop/tt_025c_ndiv_18 doc/plots/lock_tt.png

# 50-seed duty run, one corner a call: make dcc-50 CORNER=ss_105c
CORNER ?= tt_025c
dcc-50: $(VENV)/.stamp
	DCC_SEEDS=50 $(SIGNOFF) sim signoff/mdll.toml dcc --corner $(CORNER) --out build/signoff/dcc50_$(CORNER)

pending:
	@cat signoff/pending
