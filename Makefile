# ==============================================================================
# Makefile              luarin-mdll commands
# ==============================================================================

VENV    := build/venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: test pytest signoff loop-tt loop-whole dcc-50 loop-edges capture-range capture-corners pll-settle pending venv \
	wireload crossings logic logic-reset logic-case logic-synth logic-lint flow flow-plot phase-noise model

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
# A missed row is printed and does not stop the plot; a run that printed no figures fails it (luarin.plot_lock).
loop-tt: $(VENV)/.stamp
	LOOP_FORM=whole $(SIGNOFF) sim signoff/mdll.toml loop --corner tt_025c || \
	    echo "== loop-tt: signoff sim reported a row missed or not measured (above); the plot needs both runs' figures"
	$(PY) -m luarin.plot_lock build/signoff/mdll.sim.loop/spec/loop/tt_025c_ndiv_14 \
	    build/signoff/mdll.sim.loop/spec/loop/tt_025c_ndiv_18 doc/plots/lock_tt.png

CORNER ?= tt_025c

# the model bench at one corner: block fits, then the logic around the model (make model CORNER=ss_105c)
model: $(VENV)/.stamp
	$(SIGNOFF) sim signoff/mdll.toml model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# 50-seed duty run, one corner a call: make dcc-50 CORNER=ss_105c
dcc-50: $(VENV)/.stamp
	DCC_SEEDS=50 $(SIGNOFF) sim signoff/mdll.toml dcc --corner $(CORNER) --out build/signoff/dcc50_$(CORNER)

# the loop locked near the control window's ends (finding L2): band search at 0.32 and 0.58 of vdd, N = 18,
# no mismatch decks and no model run
EDGE_RUNS := $(foreach c,ss_105c ff_m40c,$(foreach v,0.32 0.58,edges-$(c)-$(v)))
loop-edges: $(EDGE_RUNS)
edges-%: $(VENV)/.stamp
	LOOP_FORM=whole LOOP_MISMATCH=0 LOOP_MODEL=0 LOOP_V_AIM=$(lastword $(subst -, ,$*)) $(SIGNOFF) sim signoff/mdll.toml loop \
	    --corner $(firstword $(subst -, ,$*)) --at ndiv=18 --out build/signoff/edges-$* || \
	    echo "== $@: rows missed or not measured (above); a record, not a gate"

# the whole transistor lock (finding T4): the loop from preset codes and 13 ps of start error on transistors,
# then the same steps, every corner and N (make -j3 loop-whole); CI runs the two-run form
WHOLE_RUNS := $(foreach c,tt_025c ss_105c ff_m40c,whole-$(c))
loop-whole: $(WHOLE_RUNS)
whole-%: $(VENV)/.stamp
	LOOP_FORM=whole $(SIGNOFF) sim signoff/mdll.toml loop --corner $* --out build/signoff/whole-$* || \
	    echo "== $@: rows missed or not measured (above); a record, not a gate"

# capture range (findings L1, S1): the loop from larger start errors, tt_025c, N = 18 (make -j4 capture-range)
CAPTURE_PS := 20 30 40 50 60 70
capture-range: $(foreach e,$(CAPTURE_PS),capture-$(e))
capture-%: $(VENV)/.stamp
	LOOP_FORM=whole LOOP_E_START_PS=$* $(SIGNOFF) sim signoff/mdll.toml loop --corner tt_025c --at ndiv=18 \
	    --out build/signoff/capture-$* || \
	    echo "== $@: rows missed or not measured (above); a record, not a gate"

# capture range at the process corners (finding T1): make -j4 capture-corners, or one as
# make cap-ss_105c-18-50 (corner, N, start error in ps); no mismatch decks or model run, so no phase error,
# spur or agreement rows
CAP_RUNS := $(foreach c,ss_105c ff_m40c,$(foreach n,14 18,$(foreach e,40 50 60 70,cap-$(c)-$(n)-$(e))))
capture-corners: $(CAP_RUNS)
cap-%: $(VENV)/.stamp
	LOOP_FORM=whole LOOP_MISMATCH=0 LOOP_MODEL=0 LOOP_E_START_PS=$(word 3,$(subst -, ,$*)) $(SIGNOFF) sim signoff/mdll.toml loop \
	    --corner $(word 1,$(subst -, ,$*)) --at ndiv=$(word 2,$(subst -, ,$*)) --out build/signoff/cap-$* || \
	    echo "== $@: rows missed or not measured (above); a record, not a gate"

# PLL mode on transistors from a 2 % offset, 96 cycles, then the hand-over and 12 MDLL cycles (finding T1)
pll-settle: $(VENV)/.stamp
	LOOP_PLL_CYCLES=96 LOOP_F_OFFSET=0.02 $(SIGNOFF) sim signoff/mdll.toml loop --corner ss_105c \
	    --at ndiv=18 --out build/signoff/pll-settle || \
	    echo "== $@: rows missed or not measured (above); a record, not a gate"

# logic: the self-checking bench around the model (every case, then the reset test's figure), the reset
# test alone, one case (make logic-case LOGIC_CASE=period_two TRACE=1), yosys's read of the RTL, lint
LOGIC_DIR   := build/logic
LOGIC_RTL   := $(sort $(wildcard rtl/*.sv))
LOGIC_MODEL := model/mdll_params.sv $(filter-out model/mdll_params.sv,$(sort $(wildcard model/*.sv)))
LOGIC_CASE  ?= lock_n16
IVERILOG    := iverilog -g2012 -Wall -Wno-timescale -I tb

logic: $(VENV)/.stamp
	$(PY) benches/logic.py

logic-reset:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/reset_tb.vvp $(LOGIC_RTL) tb/reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset_tb.vvp | tee $(LOGIC_DIR)/reset.log
	grep -q '^RESET outputs=[0-9]* unknown=0$$' $(LOGIC_DIR)/reset.log

logic-case:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/logic_tb.vvp $(LOGIC_MODEL) $(LOGIC_RTL) tb/logic_tb.sv
	cd $(LOGIC_DIR) && vvp -n logic_tb.vvp +case=$(LOGIC_CASE) \
	    +params=$(abspath tests/cases/model_params_tt.txt) $(if $(TRACE),+trace)

logic-synth:
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/yosys.log -p "read_slang $(LOGIC_RTL); synth -top mdll_ctrl; stat"

# The model is behavioural: its events are driven from several processes and it uses blocking
# assignments in edge-triggered blocks on purpose.
# The parameter package serves three tops (mdll_model, mdll_cycle, dcc), each of which reads only part of it,
# so unused package signals are not reported.
logic-lint:
	verilator --lint-only -Wall --top-module mdll_ctrl $(LOGIC_RTL)
	for top in mdll_model mdll_cycle dcc; do \
	    verilator --lint-only --timing -Wall -Wno-BLKSEQ -Wno-SYNCASYNCNET -Wno-MULTIDRIVEN -Wno-UNUSEDLOOP \
	        -Wno-UNUSEDSIGNAL --top-module $$top $(LOGIC_MODEL) || exit 1; \
	done

# wire loads doubled: every bench of signoff/mdll.toml at every corner at 0.15 and 0.30 fF, the same benches and
# seeds as CI, then the report (doc/wire_loads.md, generated by luarin.wire_loads)
WIRE_BENCHES := loop ring dcc div bias fcnt
wireload: $(VENV)/.stamp
	$(SIGNOFF) sim -j $(JOBS) signoff/mdll.toml $(WIRE_BENCHES) --out build/signoff/wire_015 || \
	    echo "== $@: rows missed or not measured at 0.15 fF (above); a record, not a gate"
	$(SIGNOFF) sim -j $(JOBS) signoff/mdll.toml $(WIRE_BENCHES) --at cwire=0.3e-15 --out build/signoff/wire_030 || \
	    echo "== $@: rows missed or not measured at 0.30 fF (above); a record, not a gate"
	$(PY) -m luarin.wire_loads build/signoff/wire_015 build/signoff/wire_030 \
	    "signoff sim of $(WIRE_BENCHES) at commit $$(git rev-parse --short HEAD)" \
	    "the same with --at cwire=0.3e-15" > doc/wire_loads.md

# crossings: each block's shortest bench once at ss -40 C, ff 105 C 0.665 V, and passives -15 % with ss and
# +15 % with ff (doc/crossings.md, generated by luarin.crossings)
CROSS_BENCHES := ring dcc div bias fcnt pump wincmp
JOBS          ?= 8
crossings: $(VENV)/.stamp
	-$(SIGNOFF) sim -j $(JOBS) signoff/mdll.toml $(CROSS_BENCHES) --corner ss_105c --at temp=-40 \
	    --out build/signoff/crossings/ss_m40c
	-$(SIGNOFF) sim -j $(JOBS) signoff/mdll.toml $(CROSS_BENCHES) --corner ff_m40c --at temp=105 --at vdd=0.665 \
	    --out build/signoff/crossings/ff_105c_0v665
	-$(SIGNOFF) sim -j $(JOBS) signoff/mdll.toml $(CROSS_BENCHES) --corner ss_105c --at r_spread=0.85 --at c_spread=0.85 \
	    --out build/signoff/crossings/ss_passives_m15
	-$(SIGNOFF) sim -j $(JOBS) signoff/mdll.toml $(CROSS_BENCHES) --corner ff_m40c --at r_spread=1.15 --at c_spread=1.15 \
	    --out build/signoff/crossings/ff_passives_p15
	$(PY) -m luarin.crossings build/signoff/crossings \
	    "signoff sim of $(CROSS_BENCHES) at commit $$(git rev-parse --short HEAD)" > doc/crossings.md

# the logic's flow: ORFS asap7 on rtl/ in build/flow, slack at the slow and fast corners and the router's
# violations (the flow bench's figures), then the routed layout drawn small with klayout's Python
PYTHON_EXE ?= python3
flow: $(VENV)/.stamp
	$(PY) benches/flow.py

flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py build/flow doc/plots/logic_layout.png

# random-jitter estimate at one corner outside signoff, N = 14 and 18, with L(f) by source:
# make phase-noise CORNER=ss_105c PLOT=build/noise/ss_105c.png (the committed plot is tt_025c's)
PLOT ?= doc/plots/phase_noise.png
phase-noise: $(VENV)/.stamp
	$(PY) -m luarin.noise --corner $(CORNER) --out build/noise/$(CORNER) --plot $(PLOT)

pending:
	@cat signoff/pending
