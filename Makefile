# Lartic benches and checks

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/lartic.toml
CORNER   ?= tt_0p70_25c

.PHONY: all loop dco seeds supply supply-split monitor drive logic model relock noise check test test-py test-rtl test-cosim signoff pending lock clean

all: check

## The typical closed loop on transistors, with the RTL by d_cosim (bench `loop`)
loop:
	$(PYTHON) benches/transistor_loop.py --corner $(CORNER)

## The dco bench at one corner and temperature (TEMP), while designing
dco:
	$(PYTHON) benches/dco.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

## The range seeds, not CI (G1, G6): mismatch seeds 1..SEEDS at tt -40 C and ff -40 C
## (f_low) and ss 125 C (f_high), each at the tap its own power-up picks, unmerged, two
## ngspice at a time; prints each seed, mean, sigma, mean +- 3 sigma and the worst seed,
## and writes doc/dco_range_seeds.md. SEED_AT picks points, SEED_LIST seeds (a,b,...)
SEEDS     ?= 32
SEED_AT   ?= tt_m40c,ff_m40c,ss_125c
SEED_DIR  ?= build/run/dco/seeds
SEED_DOC  ?= doc/dco_range_seeds.md
seeds:
	$(PYTHON) benches/dco.py --seeds-at $(SEED_AT) --seeds $(SEEDS) $(if $(SEED_LIST),--seed-list $(SEED_LIST)) --folder $(SEED_DIR) --doc $(SEED_DOC)

## Supply-induced jitter at one corner: 20 mV at 100 MHz on the tile supply, TIE at the root
supply:
	$(PYTHON) benches/supply.py --corner $(CORNER)

## The supply jitter's budget split at one corner: the ripple on the regulator alone, the
## buffer alone and the line drivers alone (reg_pp_ps, buf_pp_ps, lines_pp_ps), not in CI
supply-split:
	$(PYTHON) benches/supply.py --corner $(CORNER) --split --label split/$(CORNER)

## The monitor's self-test at one corner and ratio: locked code and +-1 % fine offsets
RATIO    ?= 24
monitor:
	$(PYTHON) benches/monitor.py --corner $(CORNER) --ratio $(RATIO)

## The logic's self-checking bench around the model's equations, and its reset test
logic:
	$(PYTHON) benches/logic.py

## The model bench at one corner: fit, jitter transfer, jitter estimate
model:
	$(PYTHON) benches/model.py --corner $(CORNER)

## Relock over all 42 ratio steps, the model around the whole logic, from a model bench
## fit at the corner (about 5 min; `make model` first)
FIT      ?= build/run/model/dev/$(CORNER)/fit.json
relock:
	$(PYTHON) model/ctrl_loop.py --corner $(CORNER) --fit $(FIT) --jobs 2

## The quiet drive's fast paths at tt and ss: f(t) through a band hop and a vdd step
drive:
	$(PYTHON) benches/drive.py

## The ring's and the regulator's phase noise (ISF and .noise) at one corner
noise:
	$(PYTHON) benches/phase_noise.py --corner $(CORNER)

## Tests: Python (fits, parsers, bench plumbing), the RTL's Verilator tests, and the
## d_cosim plumbing that the model and the transistor loop share (ports, bit order, delays)
test: test-py test-rtl test-cosim

test-py:
	$(PYTHON) -m pytest -q tests

test-rtl:
	$(MAKE) -f tests/rtl/rtl.mk test

test-cosim:
	$(MAKE) -f model/cosim_smoke/Makefile

## The project's copy of the locked files equals the lock
lock:
	$(SIGNOFF) lock

## Sign-off over every corner: what is still pending, the verdict, then the CI cost by bench
signoff: pending
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) benches/cost.py

pending:
	@echo "==== signoff/pending: figures not met yet and parts not built yet ===="
	@cat signoff/pending
	@echo "==== end of signoff/pending ===="

check: test signoff

clean:
	rm -rf build
