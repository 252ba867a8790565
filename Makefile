# fresh-wake: build from source, then the sign-off.
#   make            build what the benches need (the sequencer for d_cosim)
#   make run        the whole modulator at typical on one DC input (U, default 0.1 FS) for 160
#                   clocks, printing the bitstream's sinc2-weighted mean
#   make sweep      the whole circuit at six DC inputs, 160 clocks each, at one corner (C)
#   make test       what CI runs: build, lint, unit tests, signoff run on each configuration,
#                   then the pending list
#   make loop       the loop equations' report (tools/loop.py)
#   make bench B=x  one bench at one corner (C, default tt) while working
#   make plots      the committed pictures (the datasheet's plots and the two layouts)
#   make crossings  each block's bench at the crossings of the corners, and make crossings-doc
#                   to copy what signoff printed into doc/crossings.md
#   make flow       the sequencer through the stock ORFS flow, routed and timed (build/seq_flow)
#   make groups     the offset bench's mismatch sigma by device group of the first integrator

SHELL := /bin/bash
PYTHON ?= python3
U ?= 0.1
C ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run sweep test unit lint loop bench signoff clean gds plots crossings crossings-doc flow groups
all: build/seq.vvp build/clock.inc gds

build/seq.vvp: rtl/seq.sv rtl/seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ rtl/seq.sv rtl/seq_cosim.sv

# the drawn cells: the first integrator and the bias (KLayout, IHP's PCells)
gds:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py

# Crossings of the corners, outside CI (doc/crossings.md), two runs at a time, wake last (about
# 15 CPU-minutes a run). What signoff printed goes to build/crossings/CROSSING/BENCH.txt. When
# signoff sim exits non-zero (a missed row or a failed run) it goes to BENCH.txt.failed instead,
# so the next make crossings makes that run again.
CROSSING_NAMES := ss_cold ff_low_supply ss_passives_bcs ff_passives_wcs vdda_high vddd_high \
	ss_hot ss_high_supply
CROSSING_BENCHES := int2_loop int1_loop int1_settle bias_start offset ota1_noise
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_NAMES),build/crossings/$(c)/$(b).txt))
CROSSING_WAKE := $(foreach c,$(CROSSING_NAMES),build/crossings/$(c)/wake.txt)
SAMPLES_offset := --samples 0

crossings: all
	$(MAKE) -k -j2 $(CROSSING_RUNS) $(CROSSING_WAKE)

crossings-doc:
	$(PYTHON) tools/crossings_doc.py

define crossing
	@mkdir -p $(@D)
	signoff sim $(1) $* $(2) $(SAMPLES_$*) -j 1 --out $(basename $@) > $@.run 2>&1 \
		&& mv $@.run $@ || { mv $@.run $@.failed; exit 1; }
endef

build/crossings/ss_cold/%.txt:
	$(call crossing,signoff/dsm.toml,--corner ss_cold)
build/crossings/ff_low_supply/%.txt:
	$(call crossing,signoff/dsm.toml,--corner ff_hot --at vdd=1.14 --at vddd=1.14)
build/crossings/ss_passives_bcs/%.txt:
	$(call crossing,crossings/passives.toml,--corner ss_passives_bcs)
build/crossings/ff_passives_wcs/%.txt:
	$(call crossing,crossings/passives.toml,--corner ff_passives_wcs)
build/crossings/vdda_high/%.txt:
	$(call crossing,signoff/dsm.toml,--corner tt --at vdd=1.26 --at vddd=1.14)
build/crossings/vddd_high/%.txt:
	$(call crossing,signoff/dsm.toml,--corner tt --at vdd=1.14 --at vddd=1.26)
build/crossings/ss_hot/%.txt:
	$(call crossing,signoff/dsm.toml,--corner ss_cold --at temp=85)
build/crossings/ss_high_supply/%.txt:
	$(call crossing,signoff/dsm.toml,--corner ss_cold --at vdd=1.26 --at vddd=1.26)

# the committed pictures, made outside CI; the three runs are made once and kept (rm -r to redo)
PLOT_RUNS := build/signoff/model_tt/spec/table.md build/signoff/wake_tt/spec/table.md \
	build/signoff/int1_loop_tt/spec/table.md
plots: gds flow $(PLOT_RUNS)
	$(PYTHON) tools/plots.py
	$(PYTHON_EXE) tools/plot_layout.py build/gds/int1.gds doc/int1_layout.png 1200
	$(PYTHON_EXE) tools/plot_layout.py build/seq_flow/results/ihp-sg13g2/seq/base/6_final.gds doc/seq_layout.png 700

build/signoff/model_tt/spec/table.md: | gds
	signoff sim signoff/dsm.toml model --corner tt --out build/signoff/model_tt

build/signoff/wake_tt/spec/table.md: | build/seq.vvp build/clock.inc gds
	signoff sim signoff/dsm.toml wake --corner tt --out build/signoff/wake_tt

build/signoff/int1_loop_tt/spec/table.md: | gds
	signoff sim signoff/int1.toml int1_loop --corner tt --out build/signoff/int1_loop_tt

# the wake bench's clock
build/clock.inc: tools/clock.py
	@mkdir -p build
	$(PYTHON) tools/clock.py 250e-6 $@

lint:
	verilator --lint-only -Wall rtl/seq.sv
	verilator --lint-only -Wall --top-module seq_cosim rtl/seq_cosim.sv rtl/seq.sv
	verilator --lint-only -Wall rtl/dsm_model.sv

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

loop:
	$(PYTHON) tools/loop.py report

flow:
	$(PYTHON) tools/seq_flow.py

# one input and 160 clocks (a quick look; the dc row itself wants 400 clocks at three inputs)
run: all
	DSM_DC_ALL_CORNERS=1 DSM_DC_INPUTS=$(U) DSM_DC_CLOCKS=160 signoff sim signoff/dsm.toml dc --corner tt

# the whole circuit at six DC inputs across the stable range, 160 clocks each, at one corner: the
# step control's stop-rate bar (doc/simulation.md; outside CI, about 30 CPU-minutes a run, six
# runs side by side)
SWEEP_INPUTS := -0.7,-0.4,-0.1,0.1,0.5,0.7
sweep: all
	DSM_DC_ALL_CORNERS=1 DSM_DC_INPUTS=$(SWEEP_INPUTS) DSM_DC_CLOCKS=160 signoff sim signoff/dsm.toml dc --corner $(C) --out build/sweep_$(C)

# the offset's sigma by device group (doc/design.md), outside CI: 8 all-mismatch samples, then
# 8 samples for each of the nine groups, about 3 CPU-minutes a run, three runs at a time.
# signoff sim exits non-zero while the offset row is missed, so its status is ignored here;
# the tool fails on its own if a sample folder or figure is missing.
groups: all
	-signoff sim signoff/dsm.toml offset --corner tt --samples 8 --out build/groups
	$(PYTHON) tools/mismatch_groups.py build/groups --samples 8

bench: all
	signoff sim signoff/dsm.toml $(B) --corner $(C)

signoff: all
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

test: all lint unit signoff
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

clean:
	rm -rf build
