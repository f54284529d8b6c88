# ============================================================================
# Makefile  build, testbenches and sign-off of nitcurrentsampler
# ============================================================================

PYTHON         ?= python3
SIGNOFF        ?= signoff
CONFIG         := signoff/nitcurrentsampler.toml
CORE_CONFIG    := signoff/sampled_mirror.toml
SG13G2_VERILOG ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM          := build/cosim/wakeup_sequencer.vvp

.PHONY: all cosim sizing thd test pytest signoff ripple-asymmetry crossings mismatch clean layout \
        sequencer-bench sequencer-flow model-records model-typical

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
# Drawn core
# ----------------------------------------------------------------------------
# The target shares its name with the folder, so it is phony and rebuilds the
# GDS on every call.
layout:
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/sampled_mirror.py build/gds/sampled_mirror.gds

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------
sizing:
	$(PYTHON) -m sizing.gmid_tables
	$(PYTHON) -m sizing.lookup --summary

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------
thd: cosim layout
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)

test: pytest signoff

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Ripple at tt on a copy whose side p M5 is 2% wider, to show that the ripple
# figure moves with a mismatch between the sides.
ripple-asymmetry: cosim layout
	rm -rf build/asymmetry && mkdir -p build/asymmetry
	git archive HEAD | tar -x -C build/asymmetry
	mkdir -p build/asymmetry/build && cp -r build/gds build/asymmetry/build/
	cd build/asymmetry && patch -p1 < ../../tests/cases/m5_asymmetry.patch
	cd build/asymmetry && $(SIGNOFF) sim $(CONFIG) ripple --corner tt --samples 0 \
	  | tee ../ripple_asymmetry.log

# Each block's shortest testbenches, and the whole macro, once at the
# crossings of the specification's ranges. The corners live in records/, so
# the sign-off configurations do not run them.
CROSSING_CORNERS := ss_cold,ff_hot_low,ff_cold_high,ss_hot_fast_passives,ff_hot_slow_passives
CROSSING_BENCHES := headroom input_loop replica_loop tia_loop cm_loop offset wakeup powerdown noise ripple thd

crossings: cosim layout
	mkdir -p build
	$(SIGNOFF) sim records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 --out build/crossings | tee build/crossings.log

# 30 fixed-seed mismatch samples of the matching-sensitive rows at the slow
# cold and fast hot corners.
mismatch: cosim layout
	mkdir -p build
	$(SIGNOFF) sim signoff/nitcurrentsampler.toml thd ripple offset --corner ss_cold,ff_hot \
	  --samples 30 --out build/mismatch | tee build/mismatch.log

clean:
	rm -rf build
