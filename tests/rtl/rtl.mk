# Loop-logic tests: lint, synthesis read, Verilator benches, the deliberate fault.
# From the project root: make -f tests/rtl/rtl.mk test
# Builds in build/rtl/ only. Each check prints PASS or FAIL on one line; the last line is
# "N passed, N failed"; the target fails when a check failed.
ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
B       := $(ROOT)/build/rtl
RTL_LF  := $(ROOT)/rtl/lartic_lf.sv
RTL_ALL := $(ROOT)/rtl/lartic_lf.sv $(ROOT)/rtl/lartic_fac.sv $(ROOT)/rtl/lartic_lockdet.sv \
           $(ROOT)/rtl/lartic_loop.sv
TB      := $(ROOT)/tests/rtl
FAULTS  := $(wildcard $(TB)/faults/*.patch)
# No host-specific -march flag, no -O3: Verilator's default C++ flags.
VFLAGS  := --cc --exe --build -Wall -Wno-fatal -j 2
# (-Wno-fatal: the bench builds; the lint target alone judges warnings, with -Wall)

.PHONY: test check-loop lint synth tb_lf tb_loop faults summary
test:
	@rm -f $(B)/results.log; mkdir -p $(B)
	-@$(MAKE) -s -f $(lastword $(MAKEFILE_LIST)) lint synth tb_lf tb_loop faults
	@$(MAKE) -s -f $(lastword $(MAKEFILE_LIST)) summary

# tb_loop alone, with the summary: what signoff's [[fault]] runs on a planted copy
check-loop:
	@rm -f $(B)/results.log; mkdir -p $(B)
	-@$(MAKE) -s -f $(lastword $(MAKEFILE_LIST)) tb_loop
	@$(MAKE) -s -f $(lastword $(MAKEFILE_LIST)) summary

lint:
	@mkdir -p $(B)
	@if verilator --lint-only -Wall --top-module lartic_cosim $(RTL_ALL) $(ROOT)/rtl/lartic_cosim.sv \
	     > $(B)/lint.log 2>&1; then echo "PASS lint: verilator -Wall clean" | tee -a $(B)/results.log; \
	 else echo "FAIL lint: see $(B)/lint.log" | tee -a $(B)/results.log; fi

synth:
	@mkdir -p $(B)
	@cd $(ROOT) && if yosys -q -p "read_slang rtl/*.sv --top lartic_loop; synth -top lartic_loop; check -assert" \
	     > $(B)/synth.log 2>&1; then echo "PASS synth: yosys read_slang + synth + check clean" | tee -a $(B)/results.log; \
	 else echo "FAIL synth: see $(B)/synth.log" | tee -a $(B)/results.log; fi

tb_lf:
	@mkdir -p $(B)/lf
	@verilator $(VFLAGS) -Mdir $(B)/lf --top-module lartic_lf $(RTL_LF) $(TB)/tb_lf.cpp -o tb_lf > $(B)/lf/build.log 2>&1 \
	  || (echo "FAIL tb_lf_build: see $(B)/lf/build.log" | tee -a $(B)/results.log; false)
	@$(B)/lf/tb_lf > $(B)/lf/run.log 2>&1; grep -E '^(PASS|FAIL) ' $(B)/lf/run.log | tee -a $(B)/results.log

tb_loop:
	@mkdir -p $(B)/loop
	@verilator $(VFLAGS) -Mdir $(B)/loop --top-module lartic_loop $(RTL_ALL) $(TB)/tb_loop.cpp -o tb_loop > $(B)/loop/build.log 2>&1 \
	  || (echo "FAIL tb_loop_build: see $(B)/loop/build.log" | tee -a $(B)/results.log; false)
	@$(B)/loop/tb_loop > $(B)/loop/run.log 2>&1; grep -vE '^(BENCH|[0-9]+ passed)' $(B)/loop/run.log; \
	  grep -E '^(PASS|FAIL) ' $(B)/loop/run.log >> $(B)/results.log

# Each patch is a deliberate test bug applied to a copy of rtl/; tb_loop must fail there.
faults:
	@for p in $(FAULTS); do n=$$(basename $$p .patch); d=$(B)/fault_$$n; rm -rf $$d; mkdir -p $$d; \
	  cp -r $(ROOT)/rtl $$d/rtl; \
	  if ! (cd $$d && patch -s --batch -N -p1 < $$p); then echo "FAIL fault_$$n: patch does not apply" | tee -a $(B)/results.log; continue; fi; \
	  verilator $(VFLAGS) -Wno-fatal -Mdir $$d/obj --top-module lartic_loop $$d/rtl/lartic_lf.sv $$d/rtl/lartic_fac.sv \
	    $$d/rtl/lartic_lockdet.sv $$d/rtl/lartic_loop.sv $(TB)/tb_loop.cpp -o tb_loop > $$d/build.log 2>&1 \
	    || { echo "FAIL fault_$$n: build, see $$d/build.log" | tee -a $(B)/results.log; continue; }; \
	  $$d/obj/tb_loop > $$d/run.log 2>&1; \
	  new=$$(grep '^FAIL ' $$d/run.log | sed 's/^FAIL \([^:]*\):.*/\1/' | while read c; do \
	         grep -q "^PASS $$c:" $(B)/loop/run.log && echo $$c; done | tr '\n' ' '); \
	  if [ -z "$$new" ]; then echo "FAIL fault_$$n: no check that passes without the fault fails with it" | tee -a $(B)/results.log; \
	  else echo "PASS fault_$$n: caught by checks that pass without it: $$new($$d/run.log)" | tee -a $(B)/results.log; fi; \
	  grep -E '^step: fb-to-ref swing' $$d/run.log | sed "s/^/  fault_$$n /"; \
	done

# A failed check whose name stands in signoff/pending as "rtl:NAME" is a listed miss: it is
# printed as such and does not fail the target (the project's one list of what is not met).
PENDING := $(ROOT)/signoff/pending
summary:
	@p=$$(grep -c '^PASS ' $(B)/results.log); f=0; m=0; \
	 for n in $$(grep '^FAIL ' $(B)/results.log | sed 's/^FAIL \([^:]*\):.*/\1/'); do \
	   if grep -q "^rtl:$$n[[:space:]]" $(PENDING) 2>/dev/null; then m=$$((m+1)); echo "MISS $$n: listed in signoff/pending"; \
	   else f=$$((f+1)); echo "UNLISTED FAIL $$n"; fi; done; \
	 if [ "$$f" = 0 ] && [ "$$p" -gt 0 ]; then echo "BENCH PASS ($$m listed misses)"; else echo "BENCH FAIL"; fi; \
	 echo "$$p passed, $$((f+m)) failed"; [ "$$f" = 0 ] && [ "$$p" -gt 0 ]
