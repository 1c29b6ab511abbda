# ============================================================================
# Makefile    builds every generated view and runs the tests
# ============================================================================

SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

LEAVES   := transmission_gate mirror_unit preamp strongarm_latch sr_latch bias_check
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

RTL      := rtl/sensor_controller.sv rtl/thermal_monitor.sv rtl/periodic_timer.sv rtl/clock_gate.sv
COSIM    := build/cosim/sensor_controller_cosim.so
GATES    := build/synth/sensor_controller.v
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists cosim synth layout layout-plot flow fit setup reading test pytest signoff crossings mismatch accuracy plots clean

all: netlists cosim synth layout

# ---------------------------------------------------------------- xschem netlists
# xschem 3.4 comments out the top .subckt line; it is restored here so that the
# leaf netlists can be included as subcircuits.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $(@D)/$*.raw.spice
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(abspath $(@D)) -N $*.raw.spice $<
	test -s $(@D)/$*.raw.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(@D)/$*.raw.spice > $@
	grep -q '^\.subckt $* ' $@

# ---------------------------------------------------------------- capacitor_dac netlist
# Generated from the switch table, which the layout script reads too; both
# netlists are committed.
netlists: spice/capacitor_dac.spice

spice/capacitor_dac.spice spice/capacitor_dac_sizes.spice &: spice/capacitor_dac_netlist.py spice/capacitor_dac_switches.txt
	$(PYTHON) spice/capacitor_dac_netlist.py

build/layout/capacitor_dac.gds: spice/capacitor_dac_switches.txt

# ---------------------------------------------------------------- d_cosim library
# vlnggen names its library after the first source ending in .v, so a
# SystemVerilog-only build comes out as ".so" and is renamed here.
cosim: $(COSIM)

$(COSIM): rtl/sensor_controller_cosim.sv $(RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- $(abspath $^) -Wno-fatal > vlnggen.log 2>&1 || (tail -30 vlnggen.log; false)
	cd $(@D) && if [ -f .so ]; then mv .so $(@F); fi
	test -s $@
	test "$$(grep -o 'inputs_[0-9],[0-9]*' $(@D)/_obj_dir/inputs.h | tr '\n' ' ')" = "inputs_1,19 inputs_2,16 "
	test "$$(grep -o 'outputs_[0-9],[0-9]*' $(@D)/_obj_dir/outputs.h | tr '\n' ' ')" = "outputs_1,31 outputs_2,20 outputs_3,18 "


# ---------------------------------------------------------------- synthesized controller
synth: $(GATES)

$(GATES): $(RTL) flow/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/synth/yosys.log -c flow/synth.tcl

# ---------------------------------------------------------------- layout
# Magic writes the cells it draws beside the GDS, in build/layout only, all
# named after their block, so each rule removes only its own block's files.
layout: build/layout/capacitor_dac.gds build/layout/sensor_front.gds build/layout/comparator.gds

build/layout/capacitor_dac.gds: layout/capacitor_dac.tcl
	mkdir -p $(@D) && rm -f $(@D)/capacitor_dac*.mag $(@D)/capacitor_dac.gds
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/capacitor_dac.log 2>&1 || (tail -20 $(@D)/capacitor_dac.log; false)
	grep -q '^capacitor_dac: ' $(@D)/capacitor_dac.log
	test -s $@

# QS and QD are the kit's npn13G2 PCell from KLayout, read into Magic as a
# read-only cell, because Magic's own npn generator fails the kit's deck.
build/layout/sensor_front.gds: layout/sensor_front.tcl layout/sensor_front_npn.py
	mkdir -p $(@D) && rm -f $(@D)/sensor_front*
	$(PYTHON_EXE) layout/sensor_front_npn.py $(@D)/sensor_front_npn.gds > $(@D)/sensor_front.log 2>&1 || (tail -20 $(@D)/sensor_front.log; false)
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null >> $(@D)/sensor_front.log 2>&1 || (tail -20 $(@D)/sensor_front.log; false)
	grep -q '^sensor_front: ' $(@D)/sensor_front.log
	test -s $@

build/layout/comparator.gds: layout/comparator.tcl
	mkdir -p $(@D) && rm -f $(@D)/comparator.mag $(@D)/comparator.gds
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/comparator.log 2>&1 || (tail -20 $(@D)/comparator.log; false)
	grep -q '^comparator: ' $(@D)/comparator.log
	test -s $@

# The plots are committed; their script needs KLayout's Python module.
layout-plot: build/layout/capacitor_dac.gds build/layout/sensor_front.gds build/layout/comparator.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/capacitor_dac.gds doc/capacitor_dac_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/sensor_front.gds doc/sensor_front_layout.png 1400 330
	$(PYTHON_EXE) layout/plot_layout.py build/layout/comparator.gds doc/comparator_layout.png

# ---------------------------------------------------------------- controller flow
# The stock OpenROAD flow and the corner timing, in build/flow. RTL_DIR=DIR
# takes the controller's sources from another folder.
flow:
	$(PYTHON) -m tsense.flow_bench

# ---------------------------------------------------------------- fit, reading, tests
# The ideality fit rewrites tsense/constants.py, which is committed.
fit:
	$(PYTHON) -m tsense.fit

# xschem needs a .xschem folder in HOME, and the tests need pytest.
setup:
	@mkdir -p $(HOME)/.xschem
	@$(PYTHON) -c 'import pytest, numpy' 2> /dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

READING_RUN := build/signoff/autoswapthermometer.sim.one_reading/spec/one_reading/tt

# one_reading is the reading bench with no row of its own, so nothing is
# judged here and a failed run stops make.
reading: setup all
	signoff sim signoff/autoswapthermometer.toml one_reading --corner tt --samples 0 \
	    > build/reading.log
	@grep -E '^(result_code|reading_lsb|valid|error_flag|dvbe_sensed_mv|conversion_error_lsb) = ' $(READING_RUN)/run.log
	@SIGNOFF_DIR=$(READING_RUN) $(PYTHON) -m tsense.reading_post

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup all
	@echo "---- signoff/pending"; cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    echo "---- signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# ---------------------------------------------------------------- corners outside CI
# Both rewrite their table in doc/corners.rst, misses too, so a failing run
# does not stop the table; the table fails on any run that printed no figure.
# RUN_LABEL names the run there.
RUN_LABEL ?= $(shell git rev-parse --short HEAD) on $(shell date +%Y-%m-%d)

crossings: setup all
	-signoff run corners/crossings.toml
	$(PYTHON) -m tsense.corners crossings build/signoff/crossings \
	    "make crossings on commit $(RUN_LABEL)"

mismatch: setup all
	-signoff sim signoff/autoswapthermometer.toml temperature --corner tt --samples 20 \
	    > build/mismatch.log
	$(PYTHON) -m tsense.corners mismatch build/signoff/autoswapthermometer.sim.temperature \
	    "make mismatch on commit $(RUN_LABEL), 20 mismatch samples at tt"

# ---------------------------------------------------------------- accuracy outside CI
# The model over many parts with noise and mismatch, reading by reading and
# with the monitor averaging blocks of 16, each mode trimmed on the mean of 64
# readings at 27 C. The figures of both land in build/accuracy/accuracy.txt.
accuracy: setup netlists layout
	$(PYTHON) -m tsense.accuracy

# ---------------------------------------------------------------- datasheet curves
# The PNGs in doc/ are committed and drawn from a finished sign-off run, by
# default the last one in build/; matplotlib is installed here, where it is used.
PLOT_RUN ?= build/signoff/autoswapthermometer

plots: setup
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m tsense.plots "$(RUN_LABEL)" --run $(PLOT_RUN)

clean:
	rm -rf build
