# ============================================================================
# Makefile  build, testbenches and sign-off of nitcurrentsampler
# ============================================================================

PYTHON         ?= python3
SIGNOFF        ?= signoff
CONFIG         := signoff/nitcurrentsampler.toml
DRAWN          := input_stage sampled_mirror mirror_output tia
LEAF_CONFIGS   := $(foreach cell,$(DRAWN),signoff/$(cell).toml)
SG13G2_VERILOG ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM          := build/cosim/wakeup_sequencer.vvp
SEQUENCER_CELLS := build/sequencer/wakeup_sequencer_cells.spice

.PHONY: all cosim sequencer-cells sizing thd test pytest signoff ripple-asymmetry crossings mismatch clean layout extracted \
        sequencer-bench sequencer-flow model-records model-typical plots

all: cosim

# ----------------------------------------------------------------------------
# Sequencer for ngspice co-simulation
# ----------------------------------------------------------------------------
# -s names the top, because the bridge drives the first top-level module, and
# -l keeps unused kit cells from becoming extra tops.
cosim: $(COSIM)

$(COSIM): rtl/wakeup_sequencer.sv $(SG13G2_VERILOG)/sg13g2_stdcell.v $(SG13G2_VERILOG)/sg13g2_udp.v
	mkdir -p $(@D)
	iverilog -g2012 -s wakeup_sequencer -o $@ rtl/wakeup_sequencer.sv \
	  -l $(SG13G2_VERILOG)/sg13g2_udp.v -l $(SG13G2_VERILOG)/sg13g2_stdcell.v \
	  2> $(@D)/wakeup_sequencer.log || { cat $(@D)/wakeup_sequencer.log; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer testbenches in Icarus
# ----------------------------------------------------------------------------
# A run that stops before its figure line fails the target, so a time-out
# or a crash never reads as a pass.
LOGIC_DIR   := $(or $(SIGNOFF_DIR),build/logic)
LOGIC_CELLS := -l $(SG13G2_VERILOG)/sg13g2_udp.v -l $(SG13G2_VERILOG)/sg13g2_stdcell.v

# $(call logic_bench,top,sources,figure)
define logic_bench
	iverilog -g2012 -I rtl -s $(1) -o $(LOGIC_DIR)/$(1).vvp benches/logic/$(1).sv $(2) $(LOGIC_CELLS) \
	  2> $(LOGIC_DIR)/$(1).build.log || { cat $(LOGIC_DIR)/$(1).build.log; exit 1; }
	vvp -n $(LOGIC_DIR)/$(1).vvp > $(LOGIC_DIR)/$(1).log 2>&1 || { cat $(LOGIC_DIR)/$(1).log; exit 1; }
	cat $(LOGIC_DIR)/$(1).log
	test "$$(grep -Ec '^$(3) = [0-9]+$$' $(LOGIC_DIR)/$(1).log)" = 1 \
	  || { echo "$(1): no single $(3) line" >&2; exit 1; }
endef

sequencer-bench:
	mkdir -p $(LOGIC_DIR)
	$(call logic_bench,sequencer_tb,rtl/wakeup_sequencer.sv rtl/nitcurrentsampler_model.sv,failures)
	$(call logic_bench,sequencer_reset_tb,rtl/wakeup_sequencer.sv,unknown_outputs)

# ----------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# The script starts afresh in build/flow on every call and prints only the
# figures on stdout.
sequencer-flow:
	PYTHON=$(PYTHON) bash flow/run.sh

# The powerdown testbench runs the routed block on the kit's transistor
# netlists of its cells.
sequencer-cells: $(SEQUENCER_CELLS)

$(SEQUENCER_CELLS): rtl/wakeup_sequencer.sv $(wildcard flow/*)
	PYTHON=$(PYTHON) bash flow/run.sh cells

# ----------------------------------------------------------------------------
# Drawn leaves
# ----------------------------------------------------------------------------
# The target shares its name with the folder, so it is phony and rebuilds
# every GDS on every call.
layout:
	for cell in $(DRAWN); do \
	  $${PYTHON_EXE:-/opt/eda/bin/python} layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

# Every simulation reads the drawn leaves from build/merged/, Magic's
# extraction with the parallel fingers of each device merged.
extracted: layout
	for cell in $(DRAWN); do \
	  $${PYTHON_EXE:-/opt/eda/bin/python} extraction/extract.py $$cell || exit 1; \
	done

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------
sizing:
	$(PYTHON) -m sizing.gmid_tables
	$(PYTHON) -m sizing.lookup --summary

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# model-typical runs the model testbench at tt and keeps its parameter set
# as the model's defaults, which the sequencer testbench and the records use.
model-typical: cosim extracted
	rm -rf build/model_typical
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_typical
	cp build/model_typical/spec/model/tt/model/nitcurrentsampler_model_tt.svh rtl/

# model-records runs the model's records, and the transistor THD testbench at
# bin 31 of 64 (9.6875 MHz) at tt without mismatch, whose row stands beside
# the model's row at that frequency. The transistor run takes about 75 s of
# CPU, the model's records about 12 CPU-minutes on two workers.
model-records: cosim extracted
	rm -rf build/model_nyquist
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --samples 0 --at tone_bin=31 --out build/model_nyquist
	$(PYTHON) -m measurement.model_records build/model_records records/model_records.csv build/model_nyquist

# Datasheet curves from a thd and a wakeup run at tt and the model records.
plots: cosim extracted
	rm -rf build/plots
	$(SIGNOFF) sim $(CONFIG) thd wakeup --corner tt --samples 0 --out build/plots
	$(PYTHON) doc/plots.py build/plots records/model_records.csv doc

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------
thd: cosim extracted
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim sequencer-cells extracted
	$(SIGNOFF) run $(CONFIG)
	for config in $(LEAF_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Ripple at tt on a copy whose side p M5 is 2% wider, to show that the ripple
# figure moves with a mismatch between the sides. The patch widens M5 in the
# schematic only, so every block runs as its schematic here.
ripple-asymmetry: cosim
	rm -rf build/asymmetry && mkdir -p build/asymmetry
	git archive HEAD | tar -x -C build/asymmetry
	cd build/asymmetry && patch -p1 < ../../tests/cases/m5_asymmetry.patch
	cd build/asymmetry && $(SIGNOFF) sim $(CONFIG) ripple --corner tt --samples 0 --schematic \
	  | tee ../ripple_asymmetry.log

# Each block's shortest testbenches, and the whole macro, once at the
# crossings of the specification's ranges. The corners live in records/, so
# the sign-off configurations do not run them.
CROSSING_CORNERS := ss_cold,ff_hot_low,ff_cold_high,ss_hot_fast_passives,ff_hot_slow_passives
CROSSING_BENCHES := headroom input_loop replica_loop tia_loop cm_loop offset wakeup powerdown pd_excursion noise ripple thd

crossings: cosim sequencer-cells extracted
	mkdir -p build
	$(SIGNOFF) sim records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 --out build/crossings | tee build/crossings.log

# 30 fixed-seed mismatch samples of the matching-sensitive rows at the slow
# cold and fast hot corners.
mismatch: cosim extracted
	mkdir -p build
	$(SIGNOFF) sim signoff/nitcurrentsampler.toml thd ripple offset --corner ss_cold,ff_hot \
	  --samples 30 --out build/mismatch | tee build/mismatch.log

clean:
	rm -rf build
