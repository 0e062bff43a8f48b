PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/phorvel.toml
LOOP_RUN := build/signoff/phorvel.sim.loop/spec/loop/tt

.PHONY: setup lock lock-seed41 check test loop-behavioural plots clean

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

# loop at 4.0 GHz, typical corner, with its table and the lock-transient plot
lock: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) -m phorvel.plots lock $(LOOP_RUN) doc/lock_transient.png

# the same loop run on mismatch sample 41, whose bands sit high; it leaves its run where lock leaves its own
lock-seed41: setup
	PHORVEL_MISMATCH_SEED=41 $(SIGNOFF) sim $(CONFIG) loop --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)

loop-behavioural: setup
	$(PYTHON) -m phorvel.behavioural

clean:
	rm -rf build
