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

# LOGIC
LOGIC_RTL := rtl/deser_8to16.sv rtl/sequencer.sv rtl/offset_cal.sv rtl/cdr.sv rtl/prbs_check.sv rtl/registers.sv rtl/hibex_logic.sv

.PHONY: logic-reset logic-synth logic-lint

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_test.vvp tests/logic/reset_test.sv $(LOGIC_RTL)
	vvp -n build/logic/reset_test.vvp | tee build/logic/reset_test.log
	grep -q '^unknown_outputs = ' build/logic/reset_test.log

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log tests/logic/synth.ys
	grep -m1 -E '^ +[0-9]+ cells' build/logic/synth.log

logic-lint:
	verilator --lint-only -Wall --top-module hibex_logic $(LOGIC_RTL)

# MODEL
.PHONY: model model-test

model:
	$(MAKE) -C model

model-test:
	$(MAKE) -C model test
