JOBS    ?= $(shell nproc)
PYTHON  ?= python3
CONFIG  := signoff/hibex.toml
MEASURE := build/bin/hibex-measure

.PHONY: all measure generated lane agc test check plots clean

all: measure generated

measure:
	$(MAKE) -C measure

# GENERATED CELLS
generated: build/generated/phase_interp.sp

build/generated/phase_interp.sp: analog/generators/phase_interp.py
	mkdir -p $(@D)
	$(PYTHON) $< $@

# SINGLE BENCHES AT TT
lane: measure
	signoff sim $(CONFIG) lane --corner tt

agc: measure
	signoff sim $(CONFIG) agc --corner tt

# UNIT TESTS
test: measure
	$(MAKE) -C measure test
	$(PYTHON) -m pytest -q tests

# FULL SIGN-OFF
check: test generated
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG) -j $(JOBS)

plots:
	$(PYTHON) doc/plots/channel_loss.py

clean:
	rm -rf build
