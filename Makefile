# ==================================================================
# Makefile  Daysine build, benches and tests
# ==================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/daysine.toml
CORNER  ?= tt
BENCH   ?= chip
CONFIGS := $(wildcard signoff/*.toml)
TOPS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all seq chip sim test pytest signoff clean

all: seq

# ------------------------------------------------------------------
# Sequencer netlist from RTL
# ------------------------------------------------------------------
seq: spice/daysine_seq.spice

spice/daysine_seq.spice: rtl/daysine_seq.sv scripts/synth_seq.sh daysine/gates.py
	bash scripts/synth_seq.sh

# ------------------------------------------------------------------
# Main job: the whole macro at the typical corner, with its plot
# ------------------------------------------------------------------
chip: seq
	signoff sim $(CONFIG) chip --corner tt | tee build/chip_tt.txt
	$(PYTHON) -m daysine.plot build/signoff/daysine.sim.chip/spec/chip/tt doc/chip_tt.png

# one bench at one corner while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------
# Tests: unit tests, then sign-off on every configuration
# ------------------------------------------------------------------
test: seq pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(TOPS); do signoff run $$config; done

clean:
	rm -rf build
