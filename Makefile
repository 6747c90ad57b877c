PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gista.toml
CORNER ?= tt

-include rtl.mk

.PHONY: all setup test unit loop loop-behavioural bench plots clean

all: test

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit: setup
	$(PYTHON) -m pytest -q tests

loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: setup
	LOOP_LEAVES=behavioural $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots:
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_lock.py

test: setup unit rtl-test rtl-synth
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
