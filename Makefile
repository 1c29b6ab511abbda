# ============================================================================
# Makefile    builds every generated view and runs the tests
# ============================================================================

SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

LEAVES   := transmission_gate mirror_unit preamp strongarm_latch sr_latch bias_check
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

RTL      := rtl/sensor_controller.sv rtl/clock_gate.sv
COSIM    := build/cosim/sensor_controller_cosim.so
GATES    := build/synth/sensor_controller.v build/synth/sensor_controller.spice
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim synth fit setup reading test pytest signoff clean

all: netlists cosim synth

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

# ---------------------------------------------------------------- d_cosim library
# vlnggen names its library after the first source ending in .v, so a
# SystemVerilog-only build comes out as ".so" and is renamed here.
cosim: $(COSIM)

$(COSIM): rtl/sensor_controller_cosim.sv $(RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- $(abspath $^) -Wno-fatal > vlnggen.log 2>&1 || (tail -30 vlnggen.log; false)
	cd $(@D) && if [ -f .so ]; then mv .so $(@F); fi
	test -s $@
	grep -q 'outputs_1,31,0' $(@D)/_obj_dir/outputs.h
	grep -q 'outputs_2,20,0' $(@D)/_obj_dir/outputs.h

# ---------------------------------------------------------------- synthesized controller
synth: $(GATES)

# Yosys's write_spice drops the supplies and orders pins by Liberty, so the
# SPICE view is written from the gate netlist in the kit's own pin order.
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

$(GATES) &: $(RTL) flow/synth.tcl flow/gates_to_spice.py
	@mkdir -p build/synth
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/synth/yosys.log -c flow/synth.tcl
	$(PYTHON) flow/gates_to_spice.py build/synth/sensor_controller.v $(STDCELL_SPICE) \
	    build/synth/sensor_controller.spice --subckt sensor_controller_cells --rename short_bus=short

# ---------------------------------------------------------------- fit, reading, tests
# The ideality fit rewrites tsense/constants.py, which is committed.
fit:
	$(PYTHON) -m tsense.fit

# xschem needs a .xschem folder in HOME, and the tests need pytest.
setup:
	@mkdir -p $(HOME)/.xschem
	@$(PYTHON) -c 'import pytest, numpy' 2> /dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

READING_RUN := build/signoff/autoswapthermometer.sim.reading/spec/reading/tt

reading: setup all
	signoff sim signoff/autoswapthermometer.toml reading --corner tt --samples 0 > build/reading.log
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

clean:
	rm -rf build
