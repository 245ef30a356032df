# isar build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias tia preamp latch dac_unit trim_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/rtl/sar_logic.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEED ?= 7

.PHONY: all netlists logic layout generated typ corners trim normal_offset model flow flow_picture layout_pictures datasheet test pending clean

all: netlists logic layout

netlists: $(NETLISTS) spice/dac_array.spice

logic: $(LOGIC)

# netlist a leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# draw the front-end cells with Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no layout for $*"; exit 1; }

spice/dac_array.spice: spice/make_dac_array.py
	python3 spice/make_dac_array.py > $@.tmp && mv $@.tmp $@

# retype the DAC array, and fail if it differs from the committed one
generated:
	$(MAKE) --no-print-directory -B spice/dac_array.spice
	git diff --exit-code --stat -- spice/dac_array.spice

# compile the sequencer for d_cosim
$(LOGIC): rtl/sar_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

typ: all
	signoff sim signoff/isar.toml sweep --corner tt
	@grep -h "^conversion\|code_error_lsb\|supply_ua" build/signoff/isar.sim.sweep/spec/sweep/tt/run.log

corners: all
	signoff sim signoff/isar.toml sweep_trim decision loop dnl offset noise model tia bias preamp latch dac

trim: all
	python3 benches/offset.py --trim-only --corner tt --seed $(SEED)

# mid-scale threshold in normal conversion after a conversion at code 0 and at 255, against the trim
normal_offset: all
	python3 benches/normal_offset.py --corner tt --seed $(SEED)

# error and noise model at tt, with its plots for the datasheet
model: all
	python3 benches/model.py --corner tt --seed $(SEED) --plots doc

# run the sequencer's OpenROAD flow on sky130hd
flow:
	bash flow/run.sh

# draw the routed sequencer from the final GDS
flow_picture:
	$${PYTHON_EXE:-python3} doc/layout_png.py sar_logic

# draw the tia, preamp and latch from their GDS
layout_pictures: layout
	$${PYTHON_EXE:-python3} doc/layout_png.py tia preamp latch

# datasheet from the sign-off run in build/, running sign-off and the model where they are missing
RUN ?=
datasheet: all
	@for config in isar tia preamp latch; do \
	    test -f build/signoff/$$config/spec/values.csv || signoff run signoff/$$config.toml || exit 1; \
	done
	@test -f doc/model_linearity.png || $(MAKE) --no-print-directory model
	python3 doc/make_datasheet.py --build build $(if $(RUN),--run "$(RUN)")

test: generated all
	python3 -m pytest -v tests
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending (open items)"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi

clean:
	rm -rf build
