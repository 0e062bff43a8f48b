PYTHON ?= python3
SIGNOFF ?= signoff
BRINGUP_CXX := g++
BRINGUP_FLAGS := -std=c++17 -O2 -Wall -Wextra
CONFIG := signoff/phorvel.toml
LOOP_RUN := build/signoff/phorvel.sim.loop/spec/loop/tt
FLOW_RESULTS := build/flow/results/asap7/phorvel/base
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup bringup flow lock lock-fine lock-seed41 loop-slice tracking check test loop-behavioural settle-check solver-study dac-lines wire-study crossings mismatch plots clean

setup: build/.setup bringup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

# bring-up program, run by the logic bench's bringup case
bringup: build/phorvel_bringup

build/phorvel_bringup: bringup/phorvel_bringup.cpp bringup/phorvel_regs.h
	mkdir -p build
	$(BRINGUP_CXX) $(BRINGUP_FLAGS) -o $@ bringup/phorvel_bringup.cpp

# loop at 4.0 GHz, typical corner, with its table and the lock-transient plot
lock: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) -m phorvel.plots lock $(LOOP_RUN) doc/lock_transient.png

# the same loop run at reltol 1e-4, outside sign-off (CORNER=ss for the slow corner)
CORNER ?= tt
lock-fine: setup
	PHORVEL_LOOP_FINE=1 $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# cost of a time point at reltol 1e-3 and 1e-4 on a slice in lock, after make lock
loop-slice: setup
	$(PYTHON) -m phorvel.loop_slice $(LOOP_RUN) build/loop_slice

# the whole PLL in its tracking gear, logic under its sequencer, from a finished loop run at CORNER (make lock
# for tt, signoff sim ... loop --corner ss for ss); TRACKING_RELTOL is 1e-3, 1e-4 or 1e-5
TRACKING_RELTOL ?= 1e-3
TRACKING_LOOP_RUN ?= build/signoff/phorvel.sim.loop/spec/loop/$(CORNER)
tracking: setup
	$(PYTHON) -m phorvel.tracking $(TRACKING_LOOP_RUN) build/tracking/$(CORNER)_$(TRACKING_RELTOL) --reltol $(TRACKING_RELTOL)

# the same loop run on mismatch sample 41, whose bands sit high; it leaves its run where lock leaves its own
lock-seed41: setup
	PHORVEL_MISMATCH_SEED=41 $(SIGNOFF) sim $(CONFIG) loop --corner tt

# the stock OpenROAD flow on rtl/ through its bench, then the picture of the routed layout
flow: setup
	$(SIGNOFF) sim -j 1 $(CONFIG) flow
	$(KLAYOUT_PYTHON) flow/draw_layout.py $(FLOW_RESULTS)/6_final.gds doc/logic_layout.png

test: setup
	$(PYTHON) -m pytest -q tests

# The whole sign-off. Its benches share identical ring decks through the simulation memo (phorvel/spice.py),
# emptied first so that nothing from an earlier run is reused; the planted faults' copies reach it through
# PHORVEL_SPICE_MEMO. signoff starts SIGNOFF_JOBS bench runs at once, half as many again as the machine has
# cores: every bench but the loop bench runs niced below it (spice.below_loop), so the loop runs keep their
# cores, and each of the four planted faults gets three runs at once, the RC-node fault's three corners of the
# model bench among them.
MEMO := $(CURDIR)/build/spice_memo
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
check: test
	rm -rf $(MEMO)
	PHORVEL_SPICE_MEMO=$(MEMO) $(SIGNOFF) run -j $(SIGNOFF_JOBS) $(CONFIG)

# settling bench at ss and 125 C with its held ring checked against one oscillating microsecond
settle-check: setup
	PHORVEL_SETTLE_CHECK=1 $(SIGNOFF) sim -j 1 $(CONFIG) settle --corner ss --at temp=125
	grep -h "^check_" build/signoff/phorvel.sim.settle/spec/settle/ss*/command.log

# the settling check's oscillating ring at several transient options (SOLVER_CASES), SOLVER_JOBS at once in worktrees of HEAD
SOLVER_CASES ?= reltol2e-6,chgtol1e-18,reltol1e-5,reltol1e-4,gear1e-4,reltol1e-3
SOLVER_JOBS ?= 1
solver-study: setup
	$(PYTHON) -m phorvel.solver_study --signoff $(SIGNOFF) --jobs $(SOLVER_JOBS) --cases $(SOLVER_CASES) $(if $(SOLVER_TREES),--trees $(SOLVER_TREES))

# the DAC's line with one fine cell dithered each reference cycle, at tt and 25 C (phorvel/dac_lines.py); DAC_LINES
# lists CASE:RELTOL items of static, dither, held and unsettled, DAC_LINES_JOBS of them at once
DAC_LINES ?= static:1e-3,dither:1e-3,held:1e-3
DAC_LINES_JOBS ?= 3
dac-lines: setup
	PHORVEL_DAC_LINES=$(DAC_LINES) PHORVEL_DAC_LINES_JOBS=$(DAC_LINES_JOBS) $(SIGNOFF) sim -j 1 $(CONFIG) settle --corner tt --at temp=25

# doubled wire loads, the crossings and the mismatch runs, outside check; a run already copied out is kept unless
# WIRE_STUDY_FRESH=1. WIRE_JOBS runs that many at once, each in a worktree of HEAD beside the project
WIRE_JOBS ?= 1
WIRE_STUDY := $(PYTHON) -m phorvel.wire_study --signoff $(SIGNOFF) --jobs $(WIRE_JOBS) $(if $(filter 1,$(WIRE_STUDY_FRESH)),--fresh)

wire-study: setup
	$(WIRE_STUDY)

crossings: setup
	$(WIRE_STUDY) --crossings

mismatch: setup
	$(WIRE_STUDY) --mismatch

loop-behavioural: setup
	$(PYTHON) -m phorvel.behavioural

clean:
	rm -rf build
