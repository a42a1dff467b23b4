# ----------------------------------------------------------------------------
# Makefile                 MATIN netlists, runs and tests
# ----------------------------------------------------------------------------

CELLS    := ota comparator sr_latch dac_switch
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/matin.toml
PYTHON   ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlists tt test results plots signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem leaf netlists
# Each run gets its own undo store, because several may start in the same second.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# Modulator at typical
tt: netlists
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

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
