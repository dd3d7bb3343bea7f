JOBS    ?= $(shell nproc)
PYTHON  ?= python3
CONFIG  := signoff/hibex.toml
MEASURE := build/bin/hibex-measure

.PHONY: all measure lane agc test check plots clean

all: measure

measure:
	$(MAKE) -C measure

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
check: test
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG) -j $(JOBS)

plots:
	$(PYTHON) doc/plots/channel_loss.py

clean:
	rm -rf build
