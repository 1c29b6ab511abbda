# ============================================================================
# Makefile    builds every generated view and runs the tests
# ============================================================================

SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

LEAVES   := transmission_gate mirror_unit preamp strongarm_latch sr_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists test pytest signoff clean

all: netlists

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

clean:
	rm -rf build
