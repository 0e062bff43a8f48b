PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/phorvel.toml
LOOP_RUN := build/signoff/phorvel.sim.loop/spec/loop/tt

.PHONY: setup lock check test loop-behavioural settle-check plots clean

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

# loop at 4.0 GHz, typical corner, with its table and the lock-transient plot
lock: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) -m phorvel.plots lock $(LOOP_RUN) doc/lock_transient.png

test: setup
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)

# settling bench at ss and 125 C with its held ring checked against one oscillating microsecond
settle-check: setup
	PHORVEL_SETTLE_CHECK=1 $(SIGNOFF) sim -j 1 $(CONFIG) settle --corner ss --at temp=125
	grep -h "^check_" build/signoff/phorvel.sim.settle/spec/settle/ss*/command.log

loop-behavioural: setup
	$(PYTHON) -m phorvel.behavioural

clean:
	rm -rf build
