JOBS    ?= $(shell nproc)
PYTHON  ?= python3
CONFIG  := signoff/hibex.toml
MEASURE := build/bin/hibex-measure

.PHONY: all setup measure generated layout lane agc blocks logic test check plots clean

all: setup measure generated model

# SET-UP
# Installs what the benches and tests use where the machine lacks it.
APT_TOOLS := g++:g++ verilator:verilator iverilog:iverilog yosys:yosys

setup:
	@for pair in $(APT_TOOLS); do \
	    command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; \
	fi
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

measure:
	$(MAKE) -C measure -j $(JOBS)

# GENERATED CELLS
generated: build/generated/phase_interp.sp

build/generated/phase_interp.sp: analog/generators/phase_interp.py
	mkdir -p $(@D)
	$(PYTHON) $< $@

# LAYOUT
# klayout.db comes with the EDA Python, which $PYTHON_EXE names.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/ctle.gds

build/gds/ctle.gds: layout/ctle.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) $< $@

# SINGLE BENCHES AT TT
lane: setup measure model layout
	signoff sim $(CONFIG) lane --corner tt

agc: setup measure layout
	signoff sim $(CONFIG) agc --corner tt

blocks: setup measure model layout
	signoff sim $(CONFIG) blocks --corner tt

logic: setup model
	signoff sim $(CONFIG) logic

# UNIT TESTS
test: setup measure model
	$(MAKE) -C measure -j $(JOBS) test
	$(MAKE) -C model -j $(JOBS) test
	$(MAKE) logic-prbs
	$(PYTHON) -m pytest -q tests

# FULL SIGN-OFF
# The CTLE's own run is short and writes only under build/signoff/ctle, so it runs
# beside the slice's, and its report follows. Each bench runs up to four ngspice
# runs of its own at once.
SIGNOFF_JOBS ?= $(JOBS)

check: test generated layout
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run signoff/ctle.toml -j 2 > build/signoff_ctle.log 2>&1 & ctle=$$!; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS); status=$$?; \
	wait $$ctle; ctle_status=$$?; \
	echo "== signoff run signoff/ctle.toml"; cat build/signoff_ctle.log; \
	[ $$status -eq 0 ] || exit $$status; exit $$ctle_status

plots: LANE_RUN ?= build/signoff/hibex/spec/lane/ss_hot
plots: layout measure model logic-flow
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(KLAYOUT_PYTHON) doc/plots/ctle_layout.py
	$(KLAYOUT_PYTHON) doc/plots/logic_layout.py
	$(PYTHON) doc/plots/channel_loss.py
	$(PYTHON) doc/plots/lane_eye.py $(LANE_RUN)
	$(PYTHON) doc/plots/bathtub.py $(LANE_RUN)
	$(PYTHON) doc/plots/training_trace.py $(LANE_RUN)

clean:
	rm -rf build

# LOGIC
LOGIC_RTL := rtl/deser_8to16.sv rtl/sequencer.sv rtl/offset_cal.sv rtl/cdr.sv rtl/prbs_check.sv rtl/registers.sv rtl/hibex_logic.sv

.PHONY: logic-reset logic-prbs logic-link logic-synth logic-lint logic-timing logic-flow

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_test.vvp tests/logic/reset_test.sv $(LOGIC_RTL)
	vvp -n build/logic/reset_test.vvp | tee build/logic/reset_test.log
	grep -q '^unknown_outputs = ' build/logic/reset_test.log

logic-prbs:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/prbs_check_test.vvp tests/logic/prbs_check_test.sv rtl/prbs_check.sv
	vvp -n build/logic/prbs_check_test.vvp | tee build/logic/prbs_check_test.log
	grep -q '^failures = 0$$' build/logic/prbs_check_test.log

# Development testbench, for example LINK_ARGS="+run_us=40 +ppm=300"
LINK_ARGS ?= +run_us=40

logic-link:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/link_tb.vvp tests/logic/link_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/link_tb.vvp $(LINK_ARGS) | tee build/logic/link_tb.log
	grep -q '^state = ' build/logic/link_tb.log

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log tests/logic/synth.ys
	grep -m1 -E '^ +[0-9]+ cells' build/logic/synth.log

logic-lint:
	verilator --lint-only -Wall --top-module hibex_logic $(LOGIC_RTL)

# Pre-placement estimate at the slow corner, ahead of the stock flow
SS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

logic-timing:
	mkdir -p build/logic
	cp $(SS_LIB) build/logic/ss.lib
	yosys -q -l build/logic/map_ss.log tests/logic/map_ss.ys
	openroad -no_splash -exit tests/logic/timing_estimate.tcl | tee build/logic/timing_estimate.log
	grep -q '^worst slack max' build/logic/timing_estimate.log

# The kit's stock OpenROAD flow on sky130hd, routed and reported at both corners
logic-flow:
	flow/run.sh build/flow

# MODEL
.PHONY: model model-test

model:
	$(MAKE) -C model -j $(JOBS) VERILATOR_JOBS=$(JOBS)

model-test:
	$(MAKE) -C model -j $(JOBS) test

# A recorded run starts with the command that made it and the commit it ran at.
RECORD_HEAD = echo "\$$ $$command"; git log -1 --format='at commit %H'

# CROSSED CORNERS
# The agc bench at six crossings outside the locked corners, recorded with the
# command that made each run. ff at 1.71 V and 150 C comes from the sign-off
# command, and its header and netlist serve the other five, rewritten by
# benches/agc.py. Run with -j3 at most.
CROSSED_BUILD  := build/crossed_agc
CROSSED_RUNS   := runs/crossed_agc
CROSSED_SOURCE := $(CROSSED_BUILD)/ff_1v71_150/spec/agc/ff_cold_temp_150.0_vdd_1.71
CROSSINGS      := ss_1v71_m40 ss_rc_low_m40 ss_rc_low_150 ff_rc_high_m40 ff_rc_high_150

crossing_ss_1v71_m40    := ss nom nom 1.71 -40
crossing_ss_rc_low_m40  := ss low low 1.71 -40
crossing_ss_rc_low_150  := ss low low 1.71 150
crossing_ff_rc_high_m40 := ff high high 1.89 -40
crossing_ff_rc_high_150 := ff high high 1.89 150

.PHONY: crossed-agc
crossed-agc: $(CROSSED_RUNS)/ff_1v71_150.txt $(CROSSINGS:%=$(CROSSED_RUNS)/%.txt)
	@grep -H '^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(CROSSED_RUNS)/ff_1v71_150.txt: | measure
	mkdir -p $(@D)
	command='signoff sim $(CONFIG) agc --corner ff_cold --at temp=150 --at vdd=1.71 --out $(CROSSED_BUILD)/ff_1v71_150'; \
	{ $(RECORD_HEAD); $$command 2>&1; echo "exit status $$?"; \
	  grep -h '^CPU of the' $(CROSSED_SOURCE)/command.log; } > $@.part; \
	mv $@.part $@

$(CROSSED_RUNS)/%.txt: $(CROSSED_RUNS)/ff_1v71_150.txt
	mkdir -p $(CROSSED_BUILD)/$*
	set -- $(crossing_$*); \
	$(PYTHON) benches/agc.py header $(CROSSED_SOURCE)/header.spice $(CROSSED_BUILD)/$*/header.spice $$1 $$2 $$3 $$4 $$5; \
	command="SIGNOFF_HEADER=$(CROSSED_BUILD)/$*/header.spice SIGNOFF_NETLIST=$(CROSSED_SOURCE)/cells.spice SIGNOFF_DIR=$(CROSSED_BUILD)/$* SIGNOFF_CORNER=$* SIGNOFF_PROCESS=$$1 SIGNOFF_RES=$$2 SIGNOFF_CAP=$$3 SIGNOFF_VDD=$$4 SIGNOFF_TEMP=$$5 $(PYTHON) benches/hibex_bench.py agc"; \
	{ $(RECORD_HEAD); env $$command 2>&1; echo "exit status $$?"; } > $@.part; \
	mv $@.part $@

# CROSSED CORNERS OF THE PAD BENCH
# The pad bench at the same six crossings. The supply and temperature crossings
# come from the sign-off command; the passives crossings rewrite the deck that it
# wrote at the locked corner of the same process (ss_hot: res and cap high,
# ff_cold: low) and run it with signoff's own start-up file.
CROSSED_PAD      := build/crossed_pad
CROSSED_PAD_RUNS := runs/crossed_pad
PAD_SIM_POINTS   := ss_1v71_m40 ff_1v71_150 ss_locked ff_locked
PAD_RC_POINTS    := ss_rc_low_m40 ss_rc_low_150 ff_rc_high_m40 ff_rc_high_150
PAD_CROSSINGS    := ss_1v71_m40 ff_1v71_150 $(PAD_RC_POINTS)

pad_sim_ss_1v71_m40 := --corner ss_hot --at temp=-40
pad_sim_ff_1v71_150 := --corner ff_cold --at temp=150 --at vdd=1.71
pad_sim_ss_locked   := --corner ss_hot
pad_sim_ff_locked   := --corner ff_cold

pad_rc_ss_rc_low_m40  := ss ss_hot high low -40
pad_rc_ss_rc_low_150  := ss ss_hot high low 150
pad_rc_ff_rc_high_m40 := ff ff_cold low high -40
pad_rc_ff_rc_high_150 := ff ff_cold low high 150

# A deck that signoff wrote at a locked corner, rewritten for a passives crossing:
# $(call crossed_deck,BENCH,FROM,TO,TEMP) with res and cap FROM and TO.
crossed_deck = sed -e "s/res_$(2)/res_$(3)/g; s/cap_$(2)/cap_$(3)/g; s/^\.temp .*/.temp $(4)/; s/^\* run at .*/* $(1) at $*/"

.PHONY: crossed-pad
crossed-pad: $(PAD_CROSSINGS:%=$(CROSSED_PAD_RUNS)/%.txt)
	@grep -H '^return_loss_db\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(PAD_SIM_POINTS:%=$(CROSSED_PAD_RUNS)/%.txt): $(CROSSED_PAD_RUNS)/%.txt: | measure
	mkdir -p $(@D)
	command='signoff sim $(CONFIG) pad $(pad_sim_$*) --out $(CROSSED_PAD)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; echo "exit status $$?"; } > $@.part; \
	mv $@.part $@

$(PAD_RC_POINTS:%=$(CROSSED_PAD_RUNS)/%.txt): $(CROSSED_PAD_RUNS)/%.txt: $(CROSSED_PAD_RUNS)/ss_locked.txt $(CROSSED_PAD_RUNS)/ff_locked.txt
	set -- $(pad_rc_$*); \
	source=$(CROSSED_PAD)/$${1}_locked; point=$$source/spec/pad/$$2; folder=$(CROSSED_PAD)/$*; \
	mkdir -p $$folder; cp $$source/spice/.spiceinit $$point/cells.spice $$folder/; \
	$(call crossed_deck,pad,$$3,$$4,$$5) $$point/run.sp > $$folder/run.sp; \
	{ echo "\$$ ngspice -b run.sp in $$folder, from $$point/run.sp with res and cap $$4 and .temp $$5"; \
	  git log -1 --format='at commit %H'; \
	  (cd $$folder && ngspice -b run.sp > run.log 2>&1) && grep -h 'Total analysis time' $$folder/run.log && \
	  $(MEASURE) return-loss --wave $$folder/pad.dat --impedance zdiff --z0 100 --fmax 800e6 2>&1; echo "exit status $$?"; } > $@.part; \
	mv $@.part $@

# CROSSED CORNERS OF THE SLICER BENCH
# The slicer bench, 12 samples, at the same six crossings, built as the pad
# bench's: the passives crossings rewrite each sample's deck from the locked
# corner of the same process.
CROSSED_SLICER      := build/crossed_slicer
CROSSED_SLICER_RUNS := runs/crossed_slicer
SLICER_SIM_POINTS   := ss_1v71_m40 ff_1v71_150 ss_locked ff_locked
SLICER_CROSSINGS    := ss_1v71_m40 ff_1v71_150 $(PAD_RC_POINTS)

WORST_RESIDUAL = awk '/^residual_offset_mv/ { if ($$3 > worst) worst = $$3 } END { print "worst residual_offset_mv = " worst }'

.PHONY: crossed-slicer
crossed-slicer: $(SLICER_CROSSINGS:%=$(CROSSED_SLICER_RUNS)/%.txt)
	@grep -H '^worst residual_offset_mv\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(SLICER_SIM_POINTS:%=$(CROSSED_SLICER_RUNS)/%.txt): $(CROSSED_SLICER_RUNS)/%.txt:
	mkdir -p $(@D)
	command='signoff sim $(CONFIG) slicer $(pad_sim_$*) --samples 12 -j $(JOBS) --out $(CROSSED_SLICER)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; \
	  cat $(CROSSED_SLICER)/$*/spec/slicer/*/run.log | $(WORST_RESIDUAL); \
	  echo "exit status $$status"; } > $@.part; \
	mv $@.part $@

$(PAD_RC_POINTS:%=$(CROSSED_SLICER_RUNS)/%.txt): $(CROSSED_SLICER_RUNS)/%.txt: $(CROSSED_SLICER_RUNS)/ss_locked.txt $(CROSSED_SLICER_RUNS)/ff_locked.txt
	set -- $(pad_rc_$*); \
	source=$(CROSSED_SLICER)/$${1}_locked; folder=$(CROSSED_SLICER)/$*; status=0; \
	{ echo "\$$ ngspice -b run.sp for each sample in $$folder, from $$source/spec/slicer/$${2}_sample_N/run.sp with res and cap $$4 and .temp $$5"; \
	  git log -1 --format='at commit %H'; } > $@.part; \
	for point in $$source/spec/slicer/$${2}_sample_*; do \
	  sample=$$folder/$$(basename $$point); mkdir -p $$sample; cp $$source/spice/.spiceinit $$point/cells.spice $$sample/; \
	  $(call crossed_deck,slicer,$$3,$$4,$$5) $$point/run.sp > $$sample/run.sp; \
	done; \
	ls -d $$folder/$${2}_sample_* | xargs -P $(JOBS) -I{} sh -c 'cd {} && ngspice -b run.sp > run.log 2>&1' || status=$$?; \
	for sample in $$folder/$${2}_sample_*; do \
	  grep -H '^residual_offset_mv\|^trim_step_mv' $$sample/run.log || status=1; \
	done >> $@.part; \
	cat $$folder/*/run.log | $(WORST_RESIDUAL) >> $@.part; \
	echo "exit status $$status" >> $@.part; \
	mv $@.part $@

# CROSSED CORNERS OF THE CTLE
# The CTLE's block deck on its extracted layout at the same six crossings, built
# as the pad bench's from the ctle configuration.
CROSSED_CTLE      := build/crossed_ctle
CROSSED_CTLE_RUNS := runs/crossed_ctle
CTLE_FIGURES      := ^boost_db\|^gain_dc_db\|^gain_800mhz_db\|^stage[12]_peaking_db\|^output_pole_ghz\|^output_cm_v\|^supply_current_ma\|^Total elapsed time

.PHONY: crossed-ctle
crossed-ctle: $(PAD_CROSSINGS:%=$(CROSSED_CTLE_RUNS)/%.txt)
	@grep -H '^boost_db\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(PAD_SIM_POINTS:%=$(CROSSED_CTLE_RUNS)/%.txt): $(CROSSED_CTLE_RUNS)/%.txt: | layout
	mkdir -p $(@D)
	command='signoff sim signoff/ctle.toml ctle_ac $(pad_sim_$*) --out $(CROSSED_CTLE)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; \
	  grep -h '$(CTLE_FIGURES)' $(CROSSED_CTLE)/$*/spec/ctle_ac/*/run.log; echo "exit status $$status"; } > $@.part; \
	mv $@.part $@

$(PAD_RC_POINTS:%=$(CROSSED_CTLE_RUNS)/%.txt): $(CROSSED_CTLE_RUNS)/%.txt: $(CROSSED_CTLE_RUNS)/ss_locked.txt $(CROSSED_CTLE_RUNS)/ff_locked.txt
	set -- $(pad_rc_$*); \
	source=$(CROSSED_CTLE)/$${1}_locked; point=$$source/spec/ctle_ac/$$2; folder=$(CROSSED_CTLE)/$*; \
	mkdir -p $$folder; cp $$source/spice/.spiceinit $$point/cells.spice $$folder/; \
	$(call crossed_deck,ctle_ac,$$3,$$4,$$5) $$point/run.sp > $$folder/run.sp; \
	{ echo "\$$ ngspice -b run.sp in $$folder, from $$point/run.sp with res and cap $$4 and .temp $$5"; \
	  git log -1 --format='at commit %H'; \
	  (cd $$folder && ngspice -b run.sp > run.log 2>&1); status=$$?; \
	  grep -h '$(CTLE_FIGURES)' $$folder/run.log; echo "exit status $$status"; } > $@.part; \
	mv $@.part $@

# CROSSED CORNERS OF THE BLOCK DECKS
# The VGA, rectifier, offset DAC and hold decks at the six crossings. Each deck
# runs behind a header that benches/agc.py rewrites from the one that the sign-off
# command writes for the pad bench at tt, with that run's cells and start-up file.
CROSSED_BLOCKS      := build/crossed_blocks
CROSSED_BLOCKS_RUNS := runs/crossed_blocks
BLOCK_DECKS         := vga_ac rectifier_dc offset_dac_dc loop_hold
BLOCK_CROSSINGS     := ss_1v71_m40 ff_1v71_150 ss_rc_low_m40 ss_rc_low_150 ff_rc_high_m40 ff_rc_high_150
BLOCKS_BASE         := $(CROSSED_BLOCKS)/base/spec/pad/tt

block_crossing_ss_1v71_m40    := ss high high 1.71 -40
block_crossing_ff_1v71_150    := ff low low 1.71 150
block_crossing_ss_rc_low_m40  := ss low low 1.71 -40
block_crossing_ss_rc_low_150  := ss low low 1.71 150
block_crossing_ff_rc_high_m40 := ff high high 1.89 -40
block_crossing_ff_rc_high_150 := ff high high 1.89 150

.PHONY: crossed-blocks
crossed-blocks: $(BLOCK_CROSSINGS:%=$(CROSSED_BLOCKS_RUNS)/%.txt)
	@grep -H '^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(BLOCKS_BASE)/header.spice: | measure
	mkdir -p $(CROSSED_BLOCKS)
	signoff sim $(CONFIG) pad --corner tt --out $(CROSSED_BLOCKS)/base > $(CROSSED_BLOCKS)/base.log 2>&1
	{ echo '* pad bench header at tt temp=27 vdd=1.8'; \
	  sed -n '2,/^\.include cells\.spice/p' $(BLOCKS_BASE)/run.sp | grep -v '^\.include cells\.spice'; } > $@

$(CROSSED_BLOCKS_RUNS)/%.txt: $(BLOCKS_BASE)/header.spice
	mkdir -p $(@D) $(CROSSED_BLOCKS)/$*
	set -- $(block_crossing_$*); \
	$(PYTHON) benches/agc.py header $< $(CROSSED_BLOCKS)/$*/header.spice $$1 $$2 $$3 $$4 $$5; \
	{ echo "\$$ ngspice -b run.sp for each of $(BLOCK_DECKS) in $(CROSSED_BLOCKS)/$*, behind the tt pad header moved to $$1, res $$2, cap $$3, $$4 V, $$5 C"; \
	  git log -1 --format='at commit %H'; } > $@.part; \
	status=0; \
	for deck in $(BLOCK_DECKS); do \
	  folder=$(CROSSED_BLOCKS)/$*/$$deck; mkdir -p $$folder; \
	  cp $(CROSSED_BLOCKS)/base/spice/.spiceinit $(BLOCKS_BASE)/cells.spice $$folder/; \
	  { head -1 benches/$$deck.sp; cat $(CROSSED_BLOCKS)/$*/header.spice; echo '.include cells.spice'; tail -n +2 benches/$$deck.sp; } > $$folder/run.sp; \
	  (cd $$folder && ngspice -b run.sp > run.log 2>&1) || status=$$?; \
	  grep -q -i '^error\|aborted\|singular matrix' $$folder/run.log && status=1; \
	  echo "== $$deck"; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+|^dac_offset' $$folder/run.log | grep -v '^Stack' | cut -c1-200; \
	done >> $@.part; \
	echo "exit status $$status" >> $@.part; \
	mv $@.part $@

# DESERIALISER START-UP
# The divider and the four deserialisers on bench clocks, with div_rst released
# at eight instants over one clock period (benches/div_rst.sp), recorded with the
# command that made each run. A run costs 9 to 10 CPU minutes, too long for a
# sign-off row, so its configuration is written under build/ and not in signoff/.
DIV_RST_BUILD   := build/div_rst
DIV_RST_RUNS    := runs/div_rst
DIV_RST_CORNERS := tt ss_hot ff_cold

.PHONY: div-rst-run
div-rst-run: $(DIV_RST_CORNERS:%=$(DIV_RST_RUNS)/%.txt)
	@grep -H '^words_out_of_order\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

DIV_RST_CELLS   := "divider", "deser"

# $(call deck_config,CELLS,BENCH,MINUTES) writes to $@ a configuration of the deck
# benches/BENCH.sp on the leaf cells that the variable CELLS lists.
deck_config = mkdir -p $(@D); printf '%s\n' 'include = "signoff/hibex.limits.toml"' '' '[library]' \
    'cells = [$($(1))]' 'schematic = "analog/{cell}.sp"' '' '[[bench]]' 'name = "$(2)"' \
    'deck = "benches/$(2).sp"' 'minutes = $(3)' > $@

$(DIV_RST_BUILD)/div_rst.toml:
	$(call deck_config,DIV_RST_CELLS,div_rst,30)

$(DIV_RST_CORNERS:%=$(DIV_RST_RUNS)/%.txt): $(DIV_RST_RUNS)/%.txt: $(DIV_RST_BUILD)/div_rst.toml
	mkdir -p $(@D)
	command='signoff sim $(DIV_RST_BUILD)/div_rst.toml div_rst --corner $* --out $(DIV_RST_BUILD)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; \
	  grep -h '^release [0-9]\|^  clk_div4 edge\|^[a-z_]* = [-0-9]\|^Total analysis time\|^Matrix load time' \
	      $(DIV_RST_BUILD)/$*/spec/div_rst/$*/run.log; \
	  grep -q '^words_out_of_order = 0$$' $(DIV_RST_BUILD)/$*/spec/div_rst/$*/run.log || status=1; \
	  echo "exit status $$status"; } > $@.part; \
	mv $@.part $@

# CLOCK PATH SETTLING
# The clock path with every load from the operating point at code 15, then 20 periods
# at 16 and 20 at 17 (benches/pi_settle.sp), recorded with the command that made each
# run. It sets the code sweep's start-up and periods a code (interpolator notes).
PI_SETTLE_BUILD   := build/pi_settle
PI_SETTLE_RUNS    := runs/pi_settle
PI_SETTLE_CORNERS := tt ss_hot ff_cold

.PHONY: pi-settle-run
pi-settle-run: $(PI_SETTLE_CORNERS:%=$(PI_SETTLE_RUNS)/%.txt)
	@grep -H '^start_ns\|^change_periods\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

PI_SETTLE_CELLS   := "bias", "clock_rx", "phase_interp", "clock_driver", "slicer", "divider", "deser"

$(PI_SETTLE_BUILD)/pi_settle.toml:
	$(call deck_config,PI_SETTLE_CELLS,pi_settle,60)

$(PI_SETTLE_CORNERS:%=$(PI_SETTLE_RUNS)/%.txt): $(PI_SETTLE_RUNS)/%.txt: $(PI_SETTLE_BUILD)/pi_settle.toml
	mkdir -p $(@D)
	command='signoff sim $(PI_SETTLE_BUILD)/pi_settle.toml pi_settle --corner $* --out $(PI_SETTLE_BUILD)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; \
	  grep -h '^ck[0-9]* code\|^[a-z_0-9]* = [-0-9]\|^Total analysis time\|^Matrix load time\|^Transient timepoints' \
	      $(PI_SETTLE_BUILD)/$*/spec/pi_settle/$*/run.log; \
	  echo "exit status $$status"; } > $@.part; \
	mv $@.part $@

# CROSSED CORNERS OF THE CODE SWEEP
# The clock path's code sweep alone (the bench script's sweep mode, which the blocks
# and lane benches run inside them) at the same six crossings, built as the agc
# bench's: the supply and temperature crossings come from the sign-off command with a
# configuration of that mode written under build/, and each passives crossing
# rewrites the header of the supply crossing of its process. Each run is one ngspice
# run with one thread.
CROSSED_PI      := build/crossed_pi
CROSSED_PI_RUNS := runs/crossed_pi
PI_SIM_POINTS   := ss_1v71_m40 ff_1v71_150

pi_rc_ss_rc_low_m40  := ss_1v71_m40 ss low low 1.71 -40
pi_rc_ss_rc_low_150  := ss_1v71_m40 ss low low 1.71 150
pi_rc_ff_rc_high_m40 := ff_1v71_150 ff high high 1.89 -40
pi_rc_ff_rc_high_150 := ff_1v71_150 ff high high 1.89 150

.PHONY: crossed-pi
crossed-pi: $(PAD_CROSSINGS:%=$(CROSSED_PI_RUNS)/%.txt)
	@grep -H '^inl_ui\|^step_ui\|^max_step_ui\|^lost_divider_cycles\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(CROSSED_PI)/sweep.toml:
	$(call clock_path_config,sweep,60)

$(PI_SIM_POINTS:%=$(CROSSED_PI_RUNS)/%.txt): $(CROSSED_PI_RUNS)/%.txt: | measure $(CROSSED_PI)/sweep.toml
	mkdir -p $(@D)
	command='signoff sim $(CROSSED_PI)/sweep.toml sweep $(pad_sim_$*) --out $(CROSSED_PI)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; \
	  cat $(CROSSED_PI)/$*/spec/sweep/*/command.log; echo "exit status $$status"; } > $@.part; \
	mv $@.part $@

$(PAD_RC_POINTS:%=$(CROSSED_PI_RUNS)/%.txt): $(CROSSED_PI_RUNS)/%.txt: $(PI_SIM_POINTS:%=$(CROSSED_PI_RUNS)/%.txt)
	set -- $(pi_rc_$*); \
	source=$$(echo $(CROSSED_PI)/$$1/spec/sweep/*); folder=$(CROSSED_PI)/$*; mkdir -p $$folder; \
	$(PYTHON) benches/agc.py header $$source/header.spice $$folder/header.spice $$2 $$3 $$4 $$5 $$6; \
	command="SIGNOFF_HEADER=$$folder/header.spice SIGNOFF_NETLIST=$$source/cells.spice SIGNOFF_DIR=$$folder SIGNOFF_CORNER=$* SIGNOFF_PROCESS=$$2 SIGNOFF_RES=$$3 SIGNOFF_CAP=$$4 SIGNOFF_VDD=$$5 SIGNOFF_TEMP=$$6 $(PYTHON) benches/hibex_bench.py sweep"; \
	{ $(RECORD_HEAD); env $$command 2>&1; echo "exit status $$?"; } > $@.part; \
	mv $@.part $@

# CROSSED CORNERS OF THE WORD-ORDER DECK
# The divider and deserialisers hold no resistor or capacitor of the kit, so the
# passives crossings reduce to the supply and temperature of each process.
DIV_RST_CROSSINGS := ss_1v71_m40 ff_1v71_150 ff_1v89_150

div_rst_ss_1v71_m40 := --corner ss_hot --at temp=-40
div_rst_ff_1v71_150 := --corner ff_cold --at temp=150 --at vdd=1.71
div_rst_ff_1v89_150 := --corner ff_cold --at temp=150

.PHONY: crossed-div-rst
crossed-div-rst: $(DIV_RST_CROSSINGS:%=$(DIV_RST_RUNS)/crossed_%.txt)
	@grep -H '^words_out_of_order\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(DIV_RST_CROSSINGS:%=$(DIV_RST_RUNS)/crossed_%.txt): $(DIV_RST_RUNS)/crossed_%.txt: $(DIV_RST_BUILD)/div_rst.toml
	mkdir -p $(@D)
	command='signoff sim $(DIV_RST_BUILD)/div_rst.toml div_rst $(div_rst_$*) --out $(DIV_RST_BUILD)/crossed_$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; \
	  grep -h '^release [0-9]\|^  clk_div4 edge\|^[a-z_]* = [-0-9]\|^Total analysis time\|^Matrix load time' \
	      $(DIV_RST_BUILD)/crossed_$*/spec/div_rst/*/run.log; \
	  grep -q '^words_out_of_order = 0$$' $(DIV_RST_BUILD)/crossed_$*/spec/div_rst/*/run.log || status=1; \
	  echo "exit status $$status"; } > $@.part; \
	mv $@.part $@

# OFFSET RUNS
# The bench script's offset modes outside sign-off, through a configuration written
# under build/ with every cell (the CTLE drawn and extracted, as in sign-off).
# offset_chain runs the chain's offset alone for 12 mismatch samples at four points,
# vctrl held near each one's settled value; offset_run takes the 12 samples from the
# pads to the slicers through the logic's calibration on the model, then holds the
# codes while the temperature moves to the other end of -40 to 150 C. Each record
# ends with the digest of the run's netlist without its comment lines. A chain record
# costs about 150 CPU s and an offset_run record about 4,000, with up to four ngspice
# runs at once (HIBEX_SIMULATIONS lowers it), so run this target without -j.
OFFSET_CONFIG  := build/offsets.toml
OFFSET_BUILD   := build/offset_run
OFFSET_RUNS    := runs/offset_run
OFFSET_CHAIN   := tt ss_hot ff_cold ff_1v71_150
OFFSET_CORNERS := ss_hot ff_cold ff_1v71_150
SLICE_CELLS    := "rx_pad", "termination", "bias", "ctle", "offset_dac", "vga", "rectifier", "loop_amp", \
                  "clock_rx", "phase_interp", "clock_driver", "slicer", "divider", "deser"

offset_at_tt          := --corner tt
offset_at_ss_hot      := --corner ss_hot
offset_at_ff_cold     := --corner ff_cold
offset_at_ff_1v71_150 := --corner ff_cold --at temp=150 --at vdd=1.71

# the gain loop's settled vctrl at each point (gain-loop notes)
offset_vctrl_tt          := 0.7444
offset_vctrl_ss_hot      := 0.6891
offset_vctrl_ff_cold     := 0.8738
offset_vctrl_ff_1v71_150 := 0.9617

# A recorded mode's run: $(call mode_record,FOLDER,BENCH) after the command and its
# status, the mode's own log, the netlist's digest and the status.
mode_record = cat $(1)/spec/$(2)/*/command.log; \
	echo "netlist sha256 $$(grep -v '^\s*\*' $(1)/spec/$(2)/*/cells.spice | sha256sum | cut -d' ' -f1)"; \
	echo "exit status $$status"

.PHONY: offset-run
offset-run: $(OFFSET_CHAIN:%=$(OFFSET_RUNS)/chain_%.txt) $(OFFSET_CORNERS:%=$(OFFSET_RUNS)/%.txt)
	@grep -H '^cancelled_4sigma_mv\|^beyond_range\|^smallest_range_mv\|_residual_worst_mv\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(OFFSET_CONFIG):
	mkdir -p $(@D)
	{ printf '%s\n' 'include = "signoff/hibex.limits.toml"' '' '[library]' 'cells = [$(SLICE_CELLS)]' \
	      'schematic = "analog/{cell}.sp"' '' '[[cell]]' 'name = "ctle"' 'layout = "build/gds/ctle.gds"'; \
	  for bench in offset_chain offset_run lane_mismatch; do \
	    printf '%s\n' '' '[[bench]]' "name = \"$$bench\"" "command = \"python3 benches/hibex_bench.py $$bench\"" \
	        'cell = [$(SLICE_CELLS)]' 'minutes = 240'; \
	  done; } > $@

$(OFFSET_CHAIN:%=$(OFFSET_RUNS)/chain_%.txt): $(OFFSET_RUNS)/chain_%.txt: | $(OFFSET_CONFIG) measure layout
	mkdir -p $(@D)
	command='env HIBEX_VCTRL=$(offset_vctrl_$*) signoff sim $(OFFSET_CONFIG) offset_chain $(offset_at_$*) --out $(OFFSET_BUILD)/chain_$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; $(call mode_record,$(OFFSET_BUILD)/chain_$*,offset_chain); } > $@.part; \
	mv $@.part $@

$(OFFSET_CORNERS:%=$(OFFSET_RUNS)/%.txt): $(OFFSET_RUNS)/%.txt: | $(OFFSET_CONFIG) measure model layout
	mkdir -p $(@D)
	command='signoff sim $(OFFSET_CONFIG) offset_run $(offset_at_$*) --out $(OFFSET_BUILD)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; $(call mode_record,$(OFFSET_BUILD)/$*,offset_run); } > $@.part; \
	mv $@.part $@

# LANE WITH A MISMATCH SEED
# The lane at ss_hot and ff_cold, each on one fixed mismatch seed, through the bench
# script's lane_mismatch mode and the configuration of the offset runs: the model
# trains on the seed's own offsets, read on the lane's netlist and seed with the
# clock running, the lane runs on transistors at the trained codes, and each
# slicer's residual at its trained code is read the same way. Seed 4 was chosen
# by reading seeds 1 to 4 at ss_hot on the lane's netlist and training the model
# on them: the others gave a zero trim. A run costs about 3,700 CPU s at ss_hot
# and more at ff_cold, where the offsets' operating points cost 1,230 s, most of
# it in single ngspice runs one after another, so the two corners can run side
# by side (-j2) with HIBEX_SIMULATIONS=1.
LANE_MISMATCH_BUILD   := build/lane_mismatch
LANE_MISMATCH_RUNS    := runs/lane_mismatch
LANE_MISMATCH_CORNERS := ss_hot ff_cold

lane_mismatch_seed_ss_hot  := 4
lane_mismatch_seed_ff_cold := 4

.PHONY: lane-mismatch
lane-mismatch: $(LANE_MISMATCH_CORNERS:%=$(LANE_MISMATCH_RUNS)/%.txt)
	@grep -H '^bit_errors\|^bits_compared\|^worst_residual_mv\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(LANE_MISMATCH_CORNERS:%=$(LANE_MISMATCH_RUNS)/%.txt): $(LANE_MISMATCH_RUNS)/%.txt: | $(OFFSET_CONFIG) measure model layout
	mkdir -p $(@D)
	command='env HIBEX_SEED=$(lane_mismatch_seed_$*) signoff sim $(OFFSET_CONFIG) lane_mismatch --corner $* --out $(LANE_MISMATCH_BUILD)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; $(call mode_record,$(LANE_MISMATCH_BUILD)/$*,lane_mismatch); } > $@.part; \
	mv $@.part $@

# 2 GB/S LANE
# The lane bench at 2 Gb/s at the three corners, recorded with the command that
# made each run: its own gain-loop search, block measurements and training at
# that rate, then the transistor run. The record ends with the digest of the
# run's netlist without its comment lines, which the lane_2g bench compares with
# its own. A lane run puts up to four ngspice runs on the machine, so run this
# target without -j.
LANE_2G_BUILD   := build/lane_2g
LANE_2G_RUNS    := runs/lane_2g
LANE_2G_CORNERS := tt ss_hot ff_cold

.PHONY: lane-2g
lane-2g: $(LANE_2G_CORNERS:%=$(LANE_2G_RUNS)/%.txt)
	@grep -H '^bit_errors\|^bits_compared\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(LANE_2G_CORNERS:%=$(LANE_2G_RUNS)/%.txt): $(LANE_2G_RUNS)/%.txt: | measure model layout
	mkdir -p $(@D)
	command='env HIBEX_BIT_RATE=2e9 signoff sim $(CONFIG) lane --corner $* --out $(LANE_2G_BUILD)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; \
	  cat $(LANE_2G_BUILD)/$*/spec/lane/*/command.log; \
	  echo "netlist sha256 $$(grep -v '^\s*\*' $(LANE_2G_BUILD)/$*/spec/lane/*/cells.spice | sha256sum | cut -d' ' -f1)"; \
	  echo "exit status $$status"; } > $@.part; \
	mv $@.part $@

# CLOCK START
# The clock path with every load from I and Q clocks held at a full differential low
# or high until 1.25 ns, with div_rst released at eight instants from before the
# clocks start to after the clock driver has re-centred, each in a run of its own
# (benches/clock_start.py), recorded at the three corners with the command that made
# each run. The record ends with the digest of the run's netlist without its comment
# lines, which the clock_start bench of the sign-off compares with its own before it
# reads the figures. A record costs about 2 to 3 CPU hours, too long for CI, and
# puts up to four ngspice runs on the machine.
CLOCK_START_BUILD   := build/clock_start
CLOCK_START_RUNS    := runs/clock_start
CLOCK_START_CORNERS := tt ss_hot ff_cold
CLOCK_PATH_CELLS    := "bias", "clock_rx", "phase_interp", "clock_driver", "slicer", "divider", "deser"

.PHONY: clock-start
clock-start: $(CLOCK_START_CORNERS:%=$(CLOCK_START_RUNS)/%.txt)
	@grep -H '^deserialisers_out_of_order\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

# $(call clock_path_config,MODE,MINUTES) writes to $@ a configuration of the bench
# script's MODE on the clock path's cells.
clock_path_config = mkdir -p $(@D); printf '%s\n' 'include = "signoff/hibex.limits.toml"' '' '[library]' \
    'cells = [$(CLOCK_PATH_CELLS)]' 'schematic = "analog/{cell}.sp"' '' '[[bench]]' 'name = "$(1)"' \
    'command = "python3 benches/hibex_bench.py $(1)"' 'cell = [$(CLOCK_PATH_CELLS)]' 'minutes = $(2)' > $@

$(CLOCK_START_BUILD)/clock_start.toml:
	$(call clock_path_config,clock_start_run,120)

$(CLOCK_START_CORNERS:%=$(CLOCK_START_RUNS)/%.txt): $(CLOCK_START_RUNS)/%.txt: $(CLOCK_START_BUILD)/clock_start.toml | measure
	mkdir -p $(@D)
	command='signoff sim $(CLOCK_START_BUILD)/clock_start.toml clock_start_run --corner $* --out $(CLOCK_START_BUILD)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; $(call mode_record,$(CLOCK_START_BUILD)/$*,clock_start_run); } > $@.part; \
	mv $@.part $@

# CLOCKS STANDING AFTER THE RELEASE
# The same clock path with div_rst released at 0.5 ns while I and Q stand at a full
# differential low or high, and the clocks starting 0.2 and 3 us later, beside a run
# from each level with the release after the clocks have settled (clock_hold_run in
# benches/clock_start.py). Recorded at the three corners, read by the clock_hold
# bench of the sign-off as the clock-start records are, and at the crossings of supply
# and temperature (ff at 1.89 V and 150 C holds the kit's low resistors and capacitors,
# as ff_cold does). A record costs about 800 to 1100 CPU s and puts up to four ngspice runs
# on the machine (HIBEX_SIMULATIONS lowers it).
CLOCK_HOLD_BUILD   := build/clock_hold
CLOCK_HOLD_RUNS    := runs/clock_hold
CLOCK_HOLD_POINTS  := tt ss_hot ff_cold crossed_ss_1v71_m40 crossed_ff_1v71_150 crossed_ff_1v89_150

clock_hold_at_tt                  := --corner tt
clock_hold_at_ss_hot              := --corner ss_hot
clock_hold_at_ff_cold             := --corner ff_cold
clock_hold_at_crossed_ss_1v71_m40 := --corner ss_hot --at temp=-40
clock_hold_at_crossed_ff_1v71_150 := --corner ff_cold --at temp=150 --at vdd=1.71
clock_hold_at_crossed_ff_1v89_150 := --corner ff_cold --at temp=150

.PHONY: clock-hold
clock-hold: $(CLOCK_HOLD_POINTS:%=$(CLOCK_HOLD_RUNS)/%.txt)
	@grep -H '^deserialisers_out_of_order\|^exit status' $^
	@! grep -L '^exit status 0$$' $^ | grep .

$(CLOCK_HOLD_BUILD)/clock_hold.toml:
	$(call clock_path_config,clock_hold_run,180)

# A crossing's record ends with exit status 1 where any deserialiser is out of order,
# as no sign-off row reads it.
$(CLOCK_HOLD_POINTS:%=$(CLOCK_HOLD_RUNS)/%.txt): $(CLOCK_HOLD_RUNS)/%.txt: $(CLOCK_HOLD_BUILD)/clock_hold.toml | measure
	mkdir -p $(@D)
	command='signoff sim $(CLOCK_HOLD_BUILD)/clock_hold.toml clock_hold_run $(clock_hold_at_$*) --out $(CLOCK_HOLD_BUILD)/$*'; \
	{ $(RECORD_HEAD); $$command 2>&1; status=$$?; \
	  case $* in crossed_*) grep -q '^deserialisers_out_of_order = 0$$' $(CLOCK_HOLD_BUILD)/$*/spec/clock_hold_run/*/command.log || status=1;; esac; \
	  $(call mode_record,$(CLOCK_HOLD_BUILD)/$*,clock_hold_run); } > $@.part; \
	mv $@.part $@
