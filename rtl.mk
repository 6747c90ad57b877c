RTL_BUILD      := build/rtl
RTL_SOURCES    := rtl/gista_apb.sv rtl/gista_sequencer.sv rtl/gista_band_search.sv rtl/gista_trim.sv \
                  rtl/gista_loop_filter.sv rtl/gista_lock_detect.sv rtl/gista_ctrl.sv
RTL_COSIM      := rtl/gista_cosim.sv
RTL_TOP        := gista_ctrl
RTL_TESTS      := tb_loop_filter tb_lock_detect tb_cosim tb_ctrl tb_ctrl_reset

.PHONY: rtl-test rtl-synth

$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(RTL_SOURCES) $(RTL_COSIM)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s $* -o $@ $(RTL_SOURCES) $(RTL_COSIM) $<

# each testbench counts its own checks, and the design's assertions are caught in the log;
# the runs share build/rtl as their folder, where the wrapper writes its ctrl_log.csv
rtl-test: $(RTL_TESTS:%=$(RTL_BUILD)/%.vvp)
	@status=0; \
	for test in $(RTL_TESTS); do \
	  log=$(RTL_BUILD)/$$test.log; \
	  echo "== $$test"; \
	  (cd $(RTL_BUILD) && vvp -n $$test.vvp) > $$log 2>&1 || status=1; \
	  cat $$log; \
	  if grep -q '^ERROR' $$log; then echo "$$test: assertion failed"; status=1; fi; \
	  grep -Eq '^[0-9]+ passed, 0 failed$$' $$log || status=1; \
	done; \
	exit $$status

# read_slang turns an incomplete always_comb into a logic loop rather than a latch, so the
# netlist check must pass as well as the search for latch cells
rtl-synth: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	@for top in $(RTL_TOP); do \
	  yosys -q -l $(RTL_BUILD)/synth_$$top.log \
	    -p "read_slang $(RTL_SOURCES); synth -top $$top; check -assert; select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$_ALDFF* t:\$$_DFFSR*; tee -o $(RTL_BUILD)/synth_stat_$$top.txt stat" \
	    || exit 1; \
	  echo "$$top: $$(grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat_$$top.txt | tail -1 | xargs)"; \
	done
