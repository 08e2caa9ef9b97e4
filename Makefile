# crux-txclock

CONFIG ?= signoff/txclock.toml
CORNER ?= tt
BLOCK ?=
PYTHON ?= python3

BENCHES := dco tdc div

.PHONY: all loop bench test signoff plots isf model budget layout extract logic datasheet help

all: test

help:
	@echo "make loop [CORNER=tt|slow|fast]     closed transistor loop with the logic in d_cosim"
	@echo "make bench BLOCK=dco|tdc|div [CORNER=...]"
	@echo "make test                           measurement and logic tests"
	@echo "make signoff                        signoff run on $(CONFIG), every corner"
	@echo "make plots                          tuning curves and lock transient from the last runs"

loop:
	signoff sim $(CONFIG) loop_long --corner $(CORNER)

bench:
ifeq ($(filter $(BLOCK),$(BENCHES)),)
ifeq ($(BLOCK),dcc)
	@echo "bench BLOCK=dcc: the duty-cycle bench is not built yet (see signoff/pending)"; exit 1
else
	@echo "bench: BLOCK must be one of $(BENCHES) (dcc is not built yet)"; exit 1
endif
else
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)
endif

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plots.py

# not built yet
isf model budget layout extract logic datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
