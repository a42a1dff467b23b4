# ----------------------------------------------------------------------------
# Makefile                 MATIN netlists, runs and tests
# ----------------------------------------------------------------------------

CELLS    := ota comparator sr_latch dac_switch
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUT   := build/layout/integrator1.gds
CONFIG   := signoff/matin.toml
PYTHON   ?= python3
PYTHON_EXE ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlists layout layout-plot tt test results plots signoff clean

all: netlists layout

netlists: $(NETLISTS)

# xschem leaf netlists
# Each run gets its own undo store, because several may start in the same second.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# integrator1 layout
# Magic exits 0 after a script error, so the GDS is removed first and must
# exist afterwards. It has no EXTBlock over the rppd units until the KLayout
# step adds it.
layout: $(LAYOUT)

$(LAYOUT): layout/integrator1.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/integrator1.tcl) \
	    </dev/null >integrator1.log 2>&1
	@test -s $@ || { tail -20 $(@D)/integrator1.log; echo "$@ was not written"; exit 1; }
	@grep -E '^(integrator1|M[NP][0-9]):' $(@D)/integrator1.log || true
	$(PYTHON_EXE) layout/extblock.py $@

# Picture of the layout for the datasheet
layout-plot: $(LAYOUT)
	KLAYOUT_PATH=$(KLAYOUT) klayout -zz -r layout/plot.py -rd gds=$(LAYOUT) \
	    -rd png=doc/plots/integrator1_layout.png -rd lyp=$(KLAYOUT)/tech/sg13g2.lyp

# Modulator at typical
tt: netlists layout
	signoff sim $(CONFIG) dc_accuracy --corner tt

# Unit tests
# pytest is installed on first use, because a fresh machine may lack it.
test:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest numpy
	$(PYTHON) -m pytest -q tests

# README results table from the last sign-off run
results:
	$(PYTHON) -m matin.results

# Datasheet curves from the last sign-off run
plots:
	$(PYTHON) -m matin.plots build/signoff/matin/spec doc/plots

signoff: netlists layout
	signoff run $(CONFIG)

clean:
	rm -rf build
