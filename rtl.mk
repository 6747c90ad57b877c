RTL_BUILD      := build/rtl
RTL_SOURCES    := rtl/gista_loop_filter.sv
RTL_TESTBENCH  := tests/rtl/tb_loop_filter.sv

.PHONY: rtl-test rtl-synth

$(RTL_BUILD)/tb_loop_filter.vvp: $(RTL_SOURCES) $(RTL_TESTBENCH)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s tb_loop_filter -o $@ $^

# the testbench counts its own checks, and the design's assertions are caught in the log
rtl-test: $(RTL_BUILD)/tb_loop_filter.vvp
	vvp -n $< > $(RTL_BUILD)/tb_loop_filter.log 2>&1; status=$$?; \
	  cat $(RTL_BUILD)/tb_loop_filter.log; \
	  if grep -q '^ERROR' $(RTL_BUILD)/tb_loop_filter.log; then \
	    echo "loop filter assertion failed"; exit 1; fi; \
	  exit $$status

# read_slang turns an incomplete always_comb into a logic loop rather than a latch, so the
# netlist check must pass as well as the search for latch cells
rtl-synth: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log \
	  -p 'read_slang $(RTL_SOURCES); synth -top gista_loop_filter; check -assert; select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$_ALDFF* t:$$_DFFSR*; tee -o $(RTL_BUILD)/synth_stat.txt stat'
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat.txt | tail -1
