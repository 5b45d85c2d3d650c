# -----------------------------------------------------------------------------
# Makefile : the ROLV flow
# -----------------------------------------------------------------------------

SHELL   := bash
PYTHON  ?= python3
STAGE   := .ci/stage
CONFIG  := signoff/rolv.toml
BUILD   := build

# cell lists from the records in rolv/library.py
DRAWN   := $(shell $(PYTHON) -m rolv.library drawn)
HD      := $(shell $(PYTHON) -m rolv.library hd)
ifeq ($(strip $(DRAWN)),)
$(error rolv.library listed no drawn cell)
endif

TYPICAL := lib/rolv_tt_025C_0v50.lib

HD_DOC  ?= doc/hd-comparison.md

.PHONY: all views extract lib signoff test update clean device-study output-capacitance latch-scan \
        datasheets hd-comparison hd-study readback readme

all: views extract lib

# views ------------------------------------------------------------------------

views:
	$(PYTHON) -m rolv.layout $(BUILD)/gds $(DRAWN)
	$(PYTHON) -m rolv.rules $(BUILD)/gds $(DRAWN)
	$(PYTHON) -m rolv.writes
	$(PYTHON) -m rolv.schematic $(BUILD)/cells $(DRAWN)
	$(PYTHON) -m rolv.lef $(BUILD)/gds $(BUILD)/lef $(DRAWN)

extract: views
	signoff extract $(CONFIG) $(DRAWN)

# the netlists that lib simulates, extracted afresh when a source is newer
EXTRACTED := $(DRAWN:%=$(BUILD)/extracted/%.spice)
SOURCES   := cells/sizing.toml $(wildcard rolv/*.py rolv/layout/*.py)

$(EXTRACTED) &: $(SOURCES)
	$(MAKE) extract

# timing and power views -------------------------------------------------------

# Specify delays come from the committed typical Liberty, so the Verilog
# rebuilds byte for byte; [[rebuilt]] holds that Liberty within 1% of this run.
# COMMITTED=1 labels a run whose tables will be committed, which needs a clean tree
lib: $(EXTRACTED)
	$(PYTHON) -m rolv.characterise $(if $(COMMITTED),--committed) $(BUILD)/char/results $(DRAWN)
	$(PYTHON) -m rolv.liberty $(BUILD)/char/results $(BUILD)/lib $(DRAWN)
	$(PYTHON) -m rolv.verilog $(TYPICAL) $(BUILD)/verilog $(DRAWN)

# committed copies of the generated views, which [[rebuilt]] holds equal
update: views extract
	$(MAKE) lib COMMITTED=1
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/char/results/run.txt lib/run.txt
	$(PYTHON) -m rolv.verilog $(TYPICAL) $(BUILD)/verilog $(DRAWN)
	cp $(BUILD)/verilog/*.v verilog/
	$(PYTHON) -m rolv.datasheet doc/cells $(DRAWN)

# the README's cell table, from the records
readme:
	$(PYTHON) -m rolv.library readme

# read-back --------------------------------------------------------------------

# the committed LEF and Liberty, read in OpenROAD, OpenSTA and Yosys
readback:
	$(PYTHON) -m rolv.readback

# studies ----------------------------------------------------------------------

device-study:
	$(PYTHON) -m rolv.study.device doc/device-study.md

# prose written once, tables from the committed Liberty and device currents
datasheets:
	$(PYTHON) -m rolv.datasheet doc/cells $(DRAWN)

hd-comparison: extract
	$(MAKE) hd-study

hd-study:
	signoff extract $(CONFIG) $(HD)
	$(PYTHON) -m rolv.study.hd $(HD_DOC)

# a second simulation for the internal energy tables, run once by hand
output-capacitance: extract
	$(PYTHON) -m rolv.study.output_capacitance

# a second simulation for the latch constraints, on the results of make lib
latch-scan:
	$(PYTHON) -m rolv.study.latch_scan $(LATCHES)

# sign-off ---------------------------------------------------------------------

signoff:
	@mkdir -p $(BUILD)
	signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.txt; exit $${PIPESTATUS[0]}

test:
	$(STAGE) pytest $(PYTHON) -m pytest -q
	$(STAGE) readback $(MAKE) readback
	$(STAGE) views $(MAKE) views extract
	$(STAGE) lib $(MAKE) lib
	$(STAGE) studies $(MAKE) hd-study HD_DOC=$(BUILD)/doc/hd-comparison.md
	$(STAGE) signoff $(MAKE) signoff

clean:
	rm -rf $(BUILD)
