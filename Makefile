# luarin-mdll: the project's commands. Python comes from the venv that `make venv` (or .ci/run) makes.
PY      ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test pytest signoff loop-tt dcc-50 plots pending

# The test command: measurements' tests, then the sign-off on every configuration in signoff/.
test: pytest signoff

pytest:
	$(PY) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

# The main job: the typical loop at N = 14 and 18, then the lock transient plot from its waveforms.
loop-tt:
	$(SIGNOFF) sim signoff/mdll.toml loop --corner tt_025c
	$(PY) -m luarin.plot_lock build/signoff/mdll.sim.loop/spec/loop/tt_025c_ndiv_14 \
	    build/signoff/mdll.sim.loop/spec/loop/tt_025c_ndiv_18 docs/plots/lock_tt.png

# The 50-seed duty run (finding R11): mean, sigma and worst over 50 fixed seeds at tt.
dcc-50:
	DCC_SEEDS=50 $(SIGNOFF) sim signoff/mdll.toml dcc --corner tt_025c

pending:
	@cat signoff/pending
