PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gista.toml
CORNER ?= tt

-include rtl.mk

.PHONY: all setup test unit loop loop-behavioural bench fcnt-idle model-sweep phase-noise crossings wire-loads plots clean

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

# the idle deck is no CI bench, because no row reads it, so the corner's header is written here
IDLE_MODEL_tt := 7nm_TT.pm
IDLE_MODEL_ss := 7nm_SS.pm
IDLE_MODEL_ff := 7nm_FF.pm
IDLE_PARAMS_tt := vdd=0.7 cscale=1.0 cwire=0.15f wire_scale=1
IDLE_PARAMS_ss := vdd=0.665 cscale=1.15 cwire=0.15f wire_scale=1
IDLE_PARAMS_ff := vdd=0.735 cscale=0.85 cwire=0.15f wire_scale=1
IDLE_TEMP_tt := 25
IDLE_TEMP_ss := 110
IDLE_TEMP_ff := 0

fcnt-idle:
	rm -rf build/fcnt_idle/$(CORNER)
	mkdir -p build/fcnt_idle/$(CORNER)
	cd build/fcnt_idle/$(CORNER) && { \
	  head -n 1 $(CURDIR)/bench/fcnt_idle.sp; \
	  echo ".include $(PDK_ROOT)/asap7/models/ngspice/$(IDLE_MODEL_$(CORNER))"; \
	  echo ".temp $(IDLE_TEMP_$(CORNER))"; \
	  echo ".param $(IDLE_PARAMS_$(CORNER))"; \
	  echo ".include $(CURDIR)/spice/fcnt.sp"; \
	  tail -n +2 $(CURDIR)/bench/fcnt_idle.sp; } > run.sp && \
	  printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > .spiceinit && \
	  /usr/bin/time -f "cpu_s = %U" -o cpu.log ngspice -b run.sp > run.log 2>&1; status=$$?; \
	  grep "^idle_power_uw\|^error" run.log; grep "^cpu_s" cpu.log; exit $$status

# the cold starts and preset sweep of the model bench on synthetic plants, about 7 CPU minutes
model-sweep: setup
	$(PYTHON) scripts/model_sweep.py

# phase noise by source and the noiseless loop's dither, which no row reads, from a noise bench run
# of its own into build/phase_noise/CORNER and doc/plots/phase_noise_CORNER.png
phase-noise: setup
	rm -rf build/phase_noise/$(CORNER)
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER) -j 1 --out build/phase_noise/$(CORNER)/bench
	$(PYTHON) scripts/phase_noise.py build/phase_noise/$(CORNER)/bench/spec/noise/$(CORNER) build/phase_noise/$(CORNER)
	$(PYTHON) scripts/plot_noise.py --corner $(CORNER)

# each leaf's shortest bench at the four crossings into doc/crossings.csv, two runs at a time; about 190 CPU minutes
crossings: setup
	$(PYTHON) scripts/crossings.py

# the whole sign-off of HEAD with every wire load doubled, in a clone of its own, against the
# base run that make test left in build/signoff/gista; about 75 minutes on 8 cores
wire-loads: setup
	test -f build/signoff/gista/spec/values.csv
	rm -rf build/wires
	git clone -q . build/wires
	cd build/wires && { $(SIGNOFF) run $(CONFIG) -D wires=double > ../wires.log 2>&1; echo "exit $$?" >> ../wires.log; }
	$(PYTHON) scripts/wire_table.py build/signoff/gista/spec/values.csv build/wires/build/signoff/gista/spec/values.csv \
	  --single-runs build/signoff/gista/spec --double-runs build/wires/build/signoff/gista/spec \
	  --single-commit $$(git rev-parse --short HEAD) --double-commit $$(git rev-parse --short HEAD) \
	  --log build/wires.log > doc/wire_loads.csv

plots:
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_lock.py
	$(PYTHON) scripts/plot_noise.py --corner ss

test: setup unit rtl-test rtl-synth
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
