PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gista.toml
CORNER ?= tt

-include rtl.mk

.PHONY: all test unit loop loop-behavioural bench plots clean

all: test

unit:
	$(PYTHON) -m pytest -q tests

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural:
	LOOP_LEAVES=behavioural $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots:
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_lock.py

test: unit rtl-test rtl-synth
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
