# ==================================================================
# Makefile  Daysine build, benches and tests
# ==================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/daysine.toml
CORNER  ?= tt
BENCH   ?= chip
CONFIGS := $(wildcard signoff/*.toml)
TOPS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps seq seqcheck seqflow seq-layout-png layout layout-png chip sim test pytest signoff crossings release sheet clean

all: seq layout

# ------------------------------------------------------------------
# Python packages that the scripts import
# ------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------
# Sequencer netlist from RTL
# ------------------------------------------------------------------
SEQ_LOGIC := build/seq/daysine_seq.vvp

seq:
	bash scripts/synth_seq.sh

# the logic view that the chip bench runs, made by the synthesis script
$(SEQ_LOGIC): seq
	test -s $@

# the committed netlist must be the one that the RTL gives
seqcheck: seq
	git diff --exit-code -- spice/daysine_seq.spice

# ------------------------------------------------------------------
# Sequencer through the stock flow, with routed timing
# ------------------------------------------------------------------
SEQFLOW_DIR := build/seqflow
SEQFLOW_GDS := $(SEQFLOW_DIR)/orfs/results/sky130hd/daysine_seq/seqflow/6_final.gds

seqflow:
	bash scripts/seqflow.sh $(SEQFLOW_DIR)

# doc/seq_layout.png is committed, and this target regenerates it
seq-layout-png: seqflow
	$(PYTHON_EXE) scripts/layout_png.py $(SEQFLOW_GDS) doc/seq_layout.png

# ------------------------------------------------------------------
# Sine-step stage layout from its Magic script
# ------------------------------------------------------------------
PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= python3
MAGIC_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS  := build/layout/daysine_sinestep.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/daysine_sinestep.tcl
	mkdir -p build/layout
	rm -f $@
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/daysine_sinestep.tcl \
		< /dev/null > build/layout/build.log 2>&1 || { cat build/layout/build.log; exit 1; }
	test -s $@

# doc/layout.png is committed, and this target regenerates it
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) doc/layout.png

# ------------------------------------------------------------------
# Main job: the whole macro at the typical corner, with its plot
# ------------------------------------------------------------------
# every file that the chip bench reads and the source tree lacks
chip: deps $(SEQ_LOGIC) layout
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
test: deps seqcheck pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(TOPS); do signoff run $$config; done

# ------------------------------------------------------------------
# Runs outside CI, with their results written to doc/
# ------------------------------------------------------------------
# block benches at the crossings of the supply, temperature and process ranges
crossings: deps layout
	$(PYTHON) scripts/crossings.py crossings

# datasheet plots from the model runs of the last signoff run of daysine.toml
sheet:
	$(PYTHON) -m daysine.sheet build/signoff/daysine/spec/model doc

# chip bench with pd released at three phases of clk
release: deps $(SEQ_LOGIC) layout
	$(PYTHON) scripts/crossings.py release

clean:
	rm -rf build
