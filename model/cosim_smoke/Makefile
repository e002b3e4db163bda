# cosim_smoke: compile the loop logic for d_cosim (Icarus) into a run folder and run the
# smoke deck there. From the project root: make -f model/cosim_smoke/Makefile
# The .vvp is built in build/run/rtl/cosim_smoke/, never in the repository; the deck
# names it relative to the folder it runs in (sim_args=["lartic_cosim.vvp"]).
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
RUN   := $(ROOT)/build/run/rtl/cosim_smoke
RTL   := $(ROOT)/rtl/lartic_lf.sv $(ROOT)/rtl/lartic_fac.sv $(ROOT)/rtl/lartic_lockdet.sv \
         $(ROOT)/rtl/lartic_loop.sv $(ROOT)/rtl/lartic_cosim.sv
DECK  := $(ROOT)/model/cosim_smoke/cosim_smoke.sp

.PHONY: smoke
smoke: $(RUN)/lartic_cosim.vvp
	printf 'set num_threads=1\n' > $(RUN)/.spiceinit
	cd $(RUN) && timeout 300 ngspice -b $(DECK) > smoke.log 2>&1
	@grep -E '^(tran_stop|tran_end|div_rst|code_delay|smoke_failures)' $(RUN)/smoke.log
	@! grep -E '^\s*Error' $(RUN)/smoke.log
	@grep -q '^smoke_failures = 0$$' $(RUN)/smoke.log && echo 'cosim smoke: PASS'

# -g2012 for SystemVerilog; the "sorry" notes Icarus prints about always_comb
# sensitivity and unique case are harmless (both are full-sensitivity there).
$(RUN)/lartic_cosim.vvp: $(RTL)
	mkdir -p $(RUN)
	iverilog -g2012 -s lartic_cosim -o $@ $(RTL) 2> $(RUN)/iverilog.log || (cat $(RUN)/iverilog.log; false)
