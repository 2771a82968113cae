# ==================================================================
# Makefile  Daysine build, benches and tests
# ==================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/daysine.toml
CORNER  ?= tt
BENCH   ?= chip
CONFIGS := $(wildcard signoff/*.toml)
TOPS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps seq seqcheck chip sim test pytest signoff clean

all: seq

# ------------------------------------------------------------------
# Python packages that the scripts import
# ------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------
# Sequencer netlist from RTL
# ------------------------------------------------------------------
seq:
	bash scripts/synth_seq.sh

# the committed netlist must be the one that the RTL gives
seqcheck: seq
	git diff --exit-code -- spice/daysine_seq.spice

# ------------------------------------------------------------------
# Main job: the whole macro at the typical corner, with its plot
# ------------------------------------------------------------------
chip: deps seq
	mkdir -p build
	signoff sim $(CONFIG) chip --corner tt > build/chip_tt.txt
	cat build/chip_tt.txt
	$(PYTHON) -m daysine.plot build/signoff/daysine.sim.chip/spec/chip/tt doc/chip_tt.png

# one bench at one corner while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------
# Tests: unit tests, then sign-off on every configuration
# ------------------------------------------------------------------
test: deps seqcheck pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(TOPS); do signoff run $$config; done

clean:
	rm -rf build
