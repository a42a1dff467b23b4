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

.PHONY: all netlists layout layout-plot tt test decimator decimator-cases flow results plots signoff clean \
        dc-mismatch psr-200 crossings model-long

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

# Decimator testbench and reset test
decimator:
	bash benches/decimator.sh

# Decimator test vectors from the modulator model
decimator-cases:
	$(PYTHON) -m matin.decimator_cases

# Decimator through the OpenROAD flow, in build/flow
flow:
	bash benches/flow.sh

# README results table from the last sign-off run
results:
	$(PYTHON) -m matin.results

# Datasheet curves from the last sign-off run
plots:
	$(PYTHON) -m matin.plots build/signoff/matin/spec doc/plots $(wildcard $(LONG)/model/spec)

signoff: netlists layout
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Long runs outside CI
# ----------------------------------------------------------------------------

# Each writes its summary to build/runs/NAME.txt and fails if a run gave no
# value. The lists can be narrowed for a trial, for example
# make crossings CROSSING_BENCHES=ota_ac CROSSING_DC= JOBS=2.
JOBS             ?= 8
LONG             := build/signoff/long
DC_CORNERS       ?= slow,fast
DC_INPUTS        ?= -0.5,0.5
DC_SAMPLES       ?= 6
PSR_SAMPLES      ?= 200
CROSSING_CORNERS ?= slow,fast_1v14,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSSING_BENCHES ?= ota_ac stability ota_dc noise quantizer dac_path psr
CROSSING_DC      ?= dc_accuracy
comma            := ,
space            := $(empty) $(empty)

# signoff sim exits non-zero on a missed row as well as on a failed run, so
# its status is left to the summary, which fails on a missing value.
dc-mismatch: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/dc_mismatch.toml dc_accuracy --corner $(DC_CORNERS) --samples $(DC_SAMPLES) \
	    --at vin_fs=$(DC_INPUTS) -j $(JOBS) --out $(LONG)/dc-mismatch > build/runs/dc-mismatch.log 2>&1
	$(PYTHON) -m matin.summary samples benches/long/dc_mismatch.toml dc_error_mismatch dc_error $(DC_CORNERS) \
	    $(DC_SAMPLES) vin_fs=$(DC_INPUTS) $(LONG)/dc-mismatch > build/runs/dc-mismatch.txt || \
	    { cat build/runs/dc-mismatch.txt; exit 1; }
	@cat build/runs/dc-mismatch.txt

psr-200: netlists layout
	@mkdir -p build/runs
	-signoff sim $(CONFIG) psr --corner slow --samples $(PSR_SAMPLES) -j $(JOBS) --out $(LONG)/psr-200 \
	    > build/runs/psr-200.log 2>&1
	$(PYTHON) -m matin.summary samples $(CONFIG) psr psr slow $(PSR_SAMPLES) - $(LONG)/psr-200 \
	    > build/runs/psr-200.txt || { cat build/runs/psr-200.txt; exit 1; }
	@cat build/runs/psr-200.txt

crossings: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	    -j $(JOBS) --out $(LONG)/crossings > build/runs/crossings.log 2>&1
	$(if $(CROSSING_DC),-signoff sim benches/long/crossings.toml $(CROSSING_DC) --corner $(CROSSING_CORNERS) \
	    --samples 0 --at vin_fs=$(DC_INPUTS) -j $(JOBS) --out $(LONG)/crossings-dc > build/runs/crossings-dc.log 2>&1)
	$(PYTHON) -m matin.summary crossings benches/long/crossings.toml \
	    $(subst $(space),$(comma),$(strip $(CROSSING_BENCHES) $(CROSSING_DC))) $(CROSSING_CORNERS) \
	    vin_fs=$(DC_INPUTS) $(LONG)/crossings $(if $(CROSSING_DC),$(LONG)/crossings-dc) \
	    > build/runs/crossings.txt || { cat build/runs/crossings.txt; exit 1; }
	@cat build/runs/crossings.txt

clean:
	rm -rf build

# SNDR against input level, a 2^18-cycle spectrum and the R22 and R23 scan,
# each from the model with the block parameters of one corner
MODEL_CORNERS ?= tt,slow,fast

model-long: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/model.toml model_levels model_tune model_sweep --corner $(MODEL_CORNERS) -j $(JOBS) \
	    --out $(LONG)/model > build/runs/model-long.log 2>&1
	@for corner in $(subst $(comma),$(space),$(MODEL_CORNERS)); do \
	    for bench in model_levels model_tune model_sweep; do \
	        log=$(LONG)/model/spec/$$bench/$$corner/command.log; \
	        echo "$$bench at $$corner"; grep -v '^Warning' $$log 2>/dev/null; \
	        grep -Eq '^(peak_sndr_db|tune_gain_db|sweep_worst_sndr_db) = ' $$log 2>/dev/null || { echo "$$bench at $$corner gave no figure"; exit 1; }; \
	    done; \
	done > build/runs/model-long.txt || { cat build/runs/model-long.txt; exit 1; }
	@cat build/runs/model-long.txt
