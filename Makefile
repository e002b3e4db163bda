# Lartic: a per-tile bang-bang digital PLL on ASAP7.
#   make loop     the typical closed loop on transistors (N = 24), its figures printed
#   make check    the tests, then signoff over every corner (CI runs this)
# Every run writes under build/ (never committed).

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/lartic.toml
CORNER   ?= tt_0p70_25c

.PHONY: all loop dco check test test-py test-rtl test-cosim signoff pending lock model clean

all: check

## The typical closed loop on transistors, with the RTL by d_cosim (bench `loop`)
loop:
	$(PYTHON) benches/transistor_loop.py --corner $(CORNER)

## The dco bench at one corner and temperature (TEMP), while designing
dco:
	$(PYTHON) benches/dco.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

## The behavioural loop (model) at N = 24
model:
	$(PYTHON) model/loop.py --ratio 24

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

## Sign-off over every corner; prints what is still pending, then the verdict
signoff: pending
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "==== signoff/pending: figures not met yet and parts not built yet ===="
	@cat signoff/pending
	@echo "==== end of signoff/pending ===="

check: test signoff

clean:
	rm -rf build
