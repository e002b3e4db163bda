# Loop logic by d_cosim, smoke test
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
RUN   := $(ROOT)/build/run/rtl/cosim_smoke
RTL   := $(ROOT)/rtl/lartic_lf.sv $(ROOT)/rtl/lartic_fac.sv $(ROOT)/rtl/lartic_lockdet.sv \
         $(ROOT)/rtl/lartic_loop.sv $(ROOT)/rtl/lartic_cosim.sv
DECK  := $(ROOT)/model/cosim_smoke/cosim_smoke.sp

# Run the deck in its run folder
# The deck names the .vvp relative to the folder it runs in.
.PHONY: smoke
smoke: $(RUN)/lartic_cosim.vvp
	printf 'set num_threads=1\n' > $(RUN)/.spiceinit
	cd $(RUN) && timeout 300 ngspice -b $(DECK) > smoke.log 2>&1
	@grep -E '^(tran_stop|tran_end|div_rst|code_delay|forced_|smoke_failures)' $(RUN)/smoke.log
	@! grep -E '^\s*Error' $(RUN)/smoke.log
	@grep -q '^smoke_failures = 0$$' $(RUN)/smoke.log && echo 'cosim smoke: PASS'

# Compile for Icarus
# Its "sorry" notes on always_comb sensitivity and unique case are harmless.
$(RUN)/lartic_cosim.vvp: $(RTL)
	mkdir -p $(RUN)
	iverilog -g2012 -s lartic_cosim -o $@ $(RTL) 2> $(RUN)/iverilog.log || (cat $(RUN)/iverilog.log; false)
