# Loop logic tests
ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
B       := $(ROOT)/build/rtl
TB      := $(ROOT)/tests/rtl
LOOP_RTL = $(1)/lartic_lf.sv $(1)/lartic_fac.sv $(1)/lartic_lockdet.sv $(1)/lartic_loop.sv
RTL_ALL := $(call LOOP_RTL,$(ROOT)/rtl)
CTRL_RTL = $(1)/lartic_lf.sv $(1)/lartic_fac.sv $(1)/lartic_lockdet.sv $(1)/lartic_regs.sv \
  $(1)/lartic_seq.sv $(1)/lartic_bandstep.sv $(1)/lartic_bandsearch.sv $(1)/lartic_mon.sv \
  $(1)/lartic_ctrl.sv
CTRL_ALL := $(call CTRL_RTL,$(ROOT)/rtl)
FAULTS  := $(wildcard $(TB)/faults/*.patch)
CASES   := $(ROOT)/tests/cases/loop_tt_cycles.csv
# Verilator's default C++ flags, no host-specific ones; the lint target judges warnings
VFLAGS  := --cc --build -Wall -Wno-fatal -j 2

# Build tb_loop from the sources in $(1) into $(2)
# The loop with Ki = 0 in tracking is a second model, linked as a library.
define build_loop
verilator $(VFLAGS) -Mdir $(2)/ki0 --prefix Vlartic_loop_ki0 -GKI_TRK=0 --top-module lartic_loop \
  $(call LOOP_RTL,$(1)) > $(2)/build_ki0.log 2>&1 && \
verilator $(VFLAGS) --exe -Mdir $(2) --top-module lartic_loop $(call LOOP_RTL,$(1)) $(TB)/tb_loop.cpp \
  -CFLAGS -I$(2)/ki0 -LDFLAGS $(2)/ki0/libVlartic_loop_ki0.a -o tb_loop > $(2)/build.log 2>&1
endef

# Run bench $(2) from $(B)/$(1), then judge it: a run with no tally (a crash) fails
define run_bench
$(B)/$(1)/$(2) $(3) > $(B)/$(1)/run.log 2>&1; rc=$$$$?; \
  grep -vE '^(BENCH|[0-9]+ passed)' $(B)/$(1)/run.log; \
  grep -E '^(PASS|FAIL) ' $(B)/$(1)/run.log >> $(B)/results.log; \
  grep -qE '^[0-9]+ passed, [0-9]+ failed$$$$' $(B)/$(1)/run.log \
    || echo "FAIL $(2)_run: no tally, exit $$$$rc (see $(B)/$(1)/run.log)" | tee -a $(B)/results.log
endef

# Build bench tb_$(1) around lartic_ctrl, then run it
define ctrl_bench
mkdir -p $(B)/$(1)
verilator $(VFLAGS) --exe -Mdir $(B)/$(1) --top-module lartic_ctrl $(CTRL_ALL) $(TB)/tb_$(1).cpp \
  -o tb_$(1) > $(B)/$(1)/build.log 2>&1 \
  || (echo "FAIL tb_$(1)_build: see $(B)/$(1)/build.log" | tee -a $(B)/results.log; false)
$(call run_bench,$(1),tb_$(1))
endef

.PHONY: test check-loop lint synth tb_lf tb_lockdet tb_loop tb_mon tb_regs tb_seq tb_bandsearch \
  tb_ctrl reset reset_fault faults summary
test:
	@rm -f $(B)/results.log; mkdir -p $(B)
	-@$(MAKE) -s -f $(lastword $(MAKEFILE_LIST)) lint synth tb_lf tb_lockdet tb_loop tb_mon tb_regs \
	  tb_seq tb_bandsearch tb_ctrl reset reset_fault faults
	@$(MAKE) -s -f $(lastword $(MAKEFILE_LIST)) summary

# tb_loop alone, as signoff's fault entry runs it on a planted copy
check-loop:
	@rm -f $(B)/results.log; mkdir -p $(B)
	-@$(MAKE) -s -f $(lastword $(MAKEFILE_LIST)) tb_loop
	@$(MAKE) -s -f $(lastword $(MAKEFILE_LIST)) summary

lint:
	@mkdir -p $(B)
	@if verilator --lint-only -Wall --top-module lartic_cosim $(RTL_ALL) $(ROOT)/rtl/lartic_cosim.sv \
	     > $(B)/lint.log 2>&1 && verilator --lint-only -Wall --top-module lartic_ctrl $(CTRL_ALL) \
	     >> $(B)/lint.log 2>&1; then \
	   echo "PASS lint: verilator -Wall clean (lartic_cosim, lartic_ctrl)" | tee -a $(B)/results.log; \
	 else echo "FAIL lint: see $(B)/lint.log" | tee -a $(B)/results.log; fi

synth:
	@mkdir -p $(B)
	@cd $(ROOT) && if yosys -q -p "read_slang rtl/*.sv --top lartic_loop; synth -top lartic_loop; check -assert" \
	     > $(B)/synth.log 2>&1; then echo "PASS synth: yosys read_slang + synth + check clean" | tee -a $(B)/results.log; \
	 else echo "FAIL synth: see $(B)/synth.log" | tee -a $(B)/results.log; fi
	@cd $(ROOT) && if yosys -q -p "read_slang rtl/*.sv --top lartic_ctrl; synth -top lartic_ctrl; check -assert" \
	     > $(B)/synth_ctrl.log 2>&1; then \
	   echo "PASS synth_ctrl: yosys read_slang + synth + check clean (lartic_ctrl)" | tee -a $(B)/results.log; \
	 else echo "FAIL synth_ctrl: see $(B)/synth_ctrl.log" | tee -a $(B)/results.log; fi

tb_lf:
	@mkdir -p $(B)/lf
	@verilator $(VFLAGS) --exe -Mdir $(B)/lf --top-module lartic_lf $(ROOT)/rtl/lartic_lf.sv $(TB)/tb_lf.cpp -o tb_lf > $(B)/lf/build.log 2>&1 \
	  || (echo "FAIL tb_lf_build: see $(B)/lf/build.log" | tee -a $(B)/results.log; false)
	@$(call run_bench,lf,tb_lf)

# The replay fails while the transistor loop's record is missing
tb_lockdet:
	@mkdir -p $(B)/lockdet
	@verilator $(VFLAGS) --exe -Mdir $(B)/lockdet --top-module lartic_lockdet $(ROOT)/rtl/lartic_lockdet.sv $(TB)/tb_lockdet.cpp \
	  -o tb_lockdet > $(B)/lockdet/build.log 2>&1 \
	  || (echo "FAIL tb_lockdet_build: see $(B)/lockdet/build.log" | tee -a $(B)/results.log; false)
	@$(call run_bench,lockdet,tb_lockdet,$(CASES))

tb_loop:
	@mkdir -p $(B)/loop
	@{ $(call build_loop,$(ROOT)/rtl,$(B)/loop); } \
	  || (echo "FAIL tb_loop_build: see $(B)/loop/build*.log" | tee -a $(B)/results.log; false)
	@$(call run_bench,loop,tb_loop)

tb_mon:
	@mkdir -p $(B)/mon
	@verilator $(VFLAGS) --exe -Mdir $(B)/mon --top-module lartic_mon $(ROOT)/rtl/lartic_mon.sv $(TB)/tb_mon.cpp \
	  -o tb_mon > $(B)/mon/build.log 2>&1 \
	  || (echo "FAIL tb_mon_build: see $(B)/mon/build.log" | tee -a $(B)/results.log; false)
	@$(call run_bench,mon,tb_mon)

tb_regs:
	@$(call ctrl_bench,regs)

tb_seq:
	@$(call ctrl_bench,seq)

tb_bandsearch:
	@$(call ctrl_bench,bandsearch)

tb_ctrl:
	@$(call ctrl_bench,ctrl)

# Icarus reset test: every output of lartic_ctrl 0 or 1 after reset. The logic bench runs
# it for reset_unknown; a compile or run failure prints no figure and fails.
reset:
	@mkdir -p $(B)/reset
	@iverilog -g2012 -s tb_reset -o $(B)/reset/tb_reset.vvp $(TB)/reset/tb_reset.sv $(CTRL_ALL) \
	  > $(B)/reset/build.log 2>&1 \
	  || (echo "FAIL reset: iverilog, see $(B)/reset/build.log" | tee -a $(B)/results.log; false)
	@vvp -n $(B)/reset/tb_reset.vvp > $(B)/reset/run.log 2>&1; rc=$$?; \
	 grep -E '^(reset test|unknown)' $(B)/reset/run.log; \
	 k=$$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$$/\1/p' $(B)/reset/run.log); \
	 if [ $$rc -ne 0 ] || [ -z "$$k" ]; then \
	   echo "FAIL reset: vvp exit $$rc, no reset_unknown line (see $(B)/reset/run.log)" | tee -a $(B)/results.log; false; \
	 else echo "reset_unknown = $$k"; \
	   if [ "$$k" = 0 ]; then echo "PASS reset: every output bit of lartic_ctrl is 0 or 1 after reset" | tee -a $(B)/results.log; \
	   else echo "FAIL reset: $$k output bits unknown after reset" | tee -a $(B)/results.log; false; fi; fi

# The reset test on a copy with one register left out of reset must count its bits
reset_fault:
	@d=$(B)/reset_fault; rm -rf $$d; mkdir -p $$d; cp -r $(ROOT)/rtl $$d/rtl; \
	 if ! (cd $$d && patch -s --batch -N -p1 < $(TB)/reset/m_unreset.patch); then \
	   echo "FAIL reset_fault: patch does not apply" | tee -a $(B)/results.log; exit 0; fi; \
	 iverilog -g2012 -s tb_reset -o $$d/tb_reset.vvp $(TB)/reset/tb_reset.sv $(call CTRL_RTL,$$d/rtl) \
	   > $$d/build.log 2>&1 || { echo "FAIL reset_fault: iverilog, see $$d/build.log" | tee -a $(B)/results.log; exit 0; }; \
	 vvp -n $$d/tb_reset.vvp > $$d/run.log 2>&1; \
	 k=$$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$$/\1/p' $$d/run.log); \
	 if [ "$$k" = 4 ]; then echo "PASS reset_fault: m register left out of reset: reset_unknown = 4 (m_o[3:0])" | tee -a $(B)/results.log; \
	 else echo "FAIL reset_fault: m register left out of reset: reset_unknown = '$$k', expected 4" | tee -a $(B)/results.log; fi

# Apply each deliberate test bug to a copy of rtl/: a check that passes here must fail there
faults:
	@for p in $(FAULTS); do n=$$(basename $$p .patch); d=$(B)/fault_$$n; rm -rf $$d; mkdir -p $$d; \
	  cp -r $(ROOT)/rtl $$d/rtl; \
	  if ! (cd $$d && patch -s --batch -N -p1 < $$p); then echo "FAIL fault_$$n: patch does not apply" | tee -a $(B)/results.log; continue; fi; \
	  mkdir -p $$d/obj; \
	  { $(call build_loop,$$d/rtl,$$d/obj); } \
	    || { echo "FAIL fault_$$n: build, see $$d/obj/build*.log" | tee -a $(B)/results.log; continue; }; \
	  $$d/obj/tb_loop > $$d/run.log 2>&1; \
	  new=$$(grep '^FAIL ' $$d/run.log | sed 's/^FAIL \([^:]*\):.*/\1/' | while read c; do \
	         grep -q "^PASS $$c:" $(B)/loop/run.log && echo $$c; done | tr '\n' ' '); \
	  if [ -z "$$new" ]; then echo "FAIL fault_$$n: no check that passes without the fault fails with it" | tee -a $(B)/results.log; \
	  else echo "PASS fault_$$n: caught by checks that pass without it: $$new($$d/run.log)" | tee -a $(B)/results.log; fi; \
	  grep -E '^step: fb-to-ref swing' $$d/run.log | sed "s/^/  fault_$$n /"; \
	done

# A failed check listed as "rtl:NAME" in signoff/pending is a listed miss, not a failure
PENDING := $(ROOT)/signoff/pending
summary:
	@p=$$(grep -c '^PASS ' $(B)/results.log); f=0; m=0; \
	 for n in $$(grep '^FAIL ' $(B)/results.log | sed 's/^FAIL \([^:]*\):.*/\1/'); do \
	   if grep -q "^rtl:$$n[[:space:]]" $(PENDING) 2>/dev/null; then m=$$((m+1)); echo "MISS $$n: listed in signoff/pending"; \
	   else f=$$((f+1)); echo "UNLISTED FAIL $$n"; fi; done; \
	 if [ "$$f" = 0 ] && [ "$$p" -gt 0 ]; then echo "BENCH PASS ($$m listed misses)"; else echo "BENCH FAIL"; fi; \
	 echo "$$p passed, $$((f+m)) failed"; [ "$$f" = 0 ] && [ "$$p" -gt 0 ]
