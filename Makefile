# ------------------------------------------------------------------
# Makefile  build, simulate and sign off the umbcsa channel
# ------------------------------------------------------------------

SHELL    := /bin/bash
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/umbcsa.toml

# Python packages that scripts/setup put in a virtual environment, where
# python3 is externally managed; the folder is absent elsewhere
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

CELLS    := csa csa_filter ota_n ota_p sample_hold injection bias ped_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)

RECORDS  := supply leakage overload phases temperature powerup hold_scan trig_delay trim_change

.SECONDEXPANSION:

.PHONY: all setup netlists rtl layout flow channel signoff pytest test crossings records $(RECORDS:%=records-%) model_records baseline_shares plots clean

all: netlists rtl layout

# ------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# ------------------------------------------------------------------
# Drawn leaves
# ------------------------------------------------------------------
# One Magic script a leaf in layout/, each writing build/layout/NAME.gds

LEAVES := $(filter-out lib extract,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))

layout: $(LEAVES:%=build/layout/%.gds) $(LEAVES:%=build/layout/%_extracted.spice)

build/layout/%.gds: layout/%.tcl layout/lib.tcl $(wildcard layout/procs/*.tcl)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	@test -s $@

# the channel's netlist of each leaf, with parallel units merged; each
# merged device then gets mult equal to its M, so that it draws the
# mismatch of its whole group
schematic = $(firstword $(wildcard spice/leaves/$(1).spice) build/xschem/$(1).spice)

build/layout/%_extracted.spice: build/layout/%.gds layout/extract.tcl umbcsa/extraction.py $$(call schematic,$$*)
	cd build/layout && CELL=$* SCHEMATIC=$(CURDIR)/$(call schematic,$*) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl < /dev/null
	$(PYTHON) -m umbcsa.extraction $@
	@grep -q '^.subckt $* ' $@

# ------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# ------------------------------------------------------------------
# Sequencer through the OpenROAD flow
# ------------------------------------------------------------------

# runs in build/flow and prints the figures of the bench flow
flow:
	$(PYTHON) -m umbcsa.flow

# ------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------

setup:
	bash scripts/setup

channel: setup all
	signoff sim $(CONFIG) channel --corner tt

# every configuration in signoff/, each whole, the run failing if any fails
signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

test: setup all pytest signoff

# Crossings of process, supply, temperature and passives, outside CI;
# writes doc/crossings.rst
crossings: all
	$(PYTHON) tools/crossings.py

# Recorded runs for the datasheet, outside CI; writes doc/records.rst.
# records-NAME reruns one record and keeps the last runs of the others.
records: all
	$(PYTHON) tools/records.py

$(RECORDS:%=records-%): records-%: all
	$(PYTHON) tools/records.py $*

# Model bench at the three corners and enc bench against detector
# capacitance, outside CI; writes doc/model.rst and doc/img/enc_capacitance.png
model_records: all
	$(PYTHON) tools/model_records.py

# Baseline mismatch split along the chain, 30 samples at tt, outside CI;
# writes doc/baseline_shares.rst
baseline_shares: all
	$(PYTHON) tools/baseline_shares.py

# Datasheet plots, from the pulse bench at the three corners, the last
# signoff run's inl logs and the model records (make model_records)
plots: all
	@mkdir -p build/plots
	signoff sim $(CONFIG) pulse --corner tt,ss_cold,ff_hot --out build/plots/pulse -j 3
	$(PYTHON) tools/plots/plots.py

clean:
	rm -rf build
