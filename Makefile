# ----------------------------------------------------------------------------
# Makefile                 MATIN netlists, runs and tests
# ----------------------------------------------------------------------------

CELLS    := ota comparator sr_latch dac_switch
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/matin.toml
PYTHON   ?= python3
PYTHON_EXE ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlists layout layout-plot tt test decimator decimator-cases flow results plots signoff clean \
        dc-mismatch psr-200 crossings model-long cm-range pins pin-limits model-limits \
        supply-spur-nyquist

all: netlists layout

netlists: $(NETLISTS)

# xschem leaf netlists
# Each run gets its own undo store, because several may start in the same second.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# Layouts
# Magic exits 0 after a script error, so the GDS is removed first and must
# exist afterwards. Magic writes no EXTBlock over the rppd units, so the
# blocks with resistors get it from a KLayout step.
LAYOUT_CELLS := integrator1 integrator2 quantizer dac
RPPD_CELLS   := integrator1 integrator2
LAYOUTS      := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "$@ was not written"; exit 1; }
	@grep -E '^($*|M[NP][0-9]+):' $(@D)/$*.log || true
	$(if $(filter $*,$(RPPD_CELLS)),$(PYTHON_EXE) layout/extblock.py $@)

# Pictures of the layouts for the datasheet
layout-plot: $(LAYOUTS)
	for cell in $(LAYOUT_CELLS); do \
	    KLAYOUT_PATH=$(KLAYOUT) klayout -zz -r layout/plot.py -rd gds=build/layout/$$cell.gds \
	        -rd png=doc/plots/$${cell}_layout.png -rd lyp=$(KLAYOUT)/tech/sg13g2.lyp || exit 1; \
	done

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
CROSSING_CORNERS ?= slow,slow_hot,fast_1v14,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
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

# dc_error at both ends of the input common-mode range
CM_CORNERS ?= slow,fast
CM_INPUTS  ?= -0.5,0,0.5
CM_RANGE   ?= 0.55,0.65

cm-range: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/cm_range.toml dc_accuracy --corner $(CM_CORNERS) --at vin_fs=$(CM_INPUTS) \
	    --at vcm=$(CM_RANGE) -j $(JOBS) --out $(LONG)/cm-range > build/runs/cm-range.log 2>&1
	$(PYTHON) -m matin.summary places benches/long/cm_range.toml dc_error_cm $(CM_CORNERS) \
	    "vin_fs=$(CM_INPUTS) vcm=$(CM_RANGE)" $(LONG)/cm-range > build/runs/cm-range.txt || \
	    { cat build/runs/cm-range.txt; exit 1; }
	@cat build/runs/cm-range.txt

# Input resistance matching with mismatch, and dc_error with the pin table's
# largest source and reference impedances
PIN_CORNERS ?= tt,slow,fast
PIN_SAMPLES ?= 20

pins: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/pins.toml pins --corner $(PIN_CORNERS) --samples $(PIN_SAMPLES) -j $(JOBS) \
	    --out $(LONG)/pins > build/runs/pins.log 2>&1
	$(PYTHON) -m matin.summary samples benches/long/pins.toml pin_r_in_match pin_r_in_match $(PIN_CORNERS) \
	    $(PIN_SAMPLES) - $(LONG)/pins > build/runs/pins.txt || { cat build/runs/pins.txt; exit 1; }
	@cat build/runs/pins.txt

# Each row runs at its own settings, one pin impedance at a time.
pin-limits: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/pins.toml pin_limits --corner slow,fast -j $(JOBS) --out $(LONG)/pin-limits \
	    > build/runs/pin-limits.log 2>&1
	{ $(PYTHON) -m matin.summary places benches/long/pins.toml dc_error_source slow,fast \
	      "vin_fs=-0.5,0.5 rsource=1000" $(LONG)/pin-limits && echo && \
	  $(PYTHON) -m matin.summary places benches/long/pins.toml dc_error_reference slow,fast \
	      "vin_fs=-0.5,0.5 rreference=100" $(LONG)/pin-limits; } > build/runs/pin-limits.txt || \
	    { cat build/runs/pin-limits.txt; exit 1; }
	@cat build/runs/pin-limits.txt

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

# Largest supply noise, supply tone, ripple near fs/2 and clock jitter that
# keep the sndr row, from the model with the block parameters of one corner
LIMIT_FIGURES := supply_noise_mv supply_noise_nominal_mv supply_tone_mv supply_tone_nominal_mv \
                 ripple_fs2_mv ripple_fs2_edges_mv jitter_ps

model-limits: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/model.toml model_limits --corner $(MODEL_CORNERS) -j $(JOBS) \
	    --out $(LONG)/model-limits > build/runs/model-limits.log 2>&1
	@for corner in $(subst $(comma),$(space),$(MODEL_CORNERS)); do \
	    log=$(LONG)/model-limits/spec/model_limits/$$corner/command.log; \
	    echo "model_limits at $$corner"; grep -v '^Warning' $$log 2>/dev/null; \
	    for figure in $(LIMIT_FIGURES); do \
	        grep -Eq "^$$figure = " $$log 2>/dev/null || { echo "model_limits at $$corner gave no $$figure"; exit 1; }; \
	    done; \
	done > build/runs/model-limits.txt || { cat build/runs/model-limits.txt; exit 1; }
	@cat build/runs/model-limits.txt

# Supply ripple near fs/2 at the corners that CI leaves out; CI runs it at slow
NYQUIST_CORNERS ?= tt,fast

supply-spur-nyquist: netlists layout
	@mkdir -p build/runs
	-signoff sim $(CONFIG) supply_spur_nyquist --corner $(NYQUIST_CORNERS) -j $(JOBS) \
	    --out $(LONG)/supply-spur-nyquist > build/runs/supply-spur-nyquist.log 2>&1
	@for corner in $(subst $(comma),$(space),$(NYQUIST_CORNERS)); do \
	    log=$(LONG)/supply-spur-nyquist/spec/supply_spur_nyquist/$$corner/command.log; \
	    echo "supply_spur_nyquist at $$corner"; grep -Ev '^(Warning|path|OTA|DAC|offsets|supply gain|input noise)' $$log 2>/dev/null; \
	    grep -Eq '^rejection_db = ' $$log 2>/dev/null || { echo "supply_spur_nyquist at $$corner gave no figure"; exit 1; }; \
	done > build/runs/supply-spur-nyquist.txt || { cat build/runs/supply-spur-nyquist.txt; exit 1; }
	@cat build/runs/supply-spur-nyquist.txt

# ----------------------------------------------------------------------------
# Chopper study and common-mode settling cost, outside CI
# ----------------------------------------------------------------------------

.PHONY: chopper-study cm-cost

# Chopped first OTA on the model at each corner, with its switch edge error
CHOPPER_CORNERS ?= tt,slow,fast
CHOPPER_FIGURES := unchopped_sndr_db chopped2_sndr_db chopped4_sndr_db chopped8_sndr_db \
                   unchopped_psr_db chopped2_psr_db chopped4_psr_db chopped8_psr_db \
                   unchopped_offset_uv chopped2_offset_uv chopped4_offset_uv chopped8_offset_uv \
                   unchopped_dc_error_pct chopped2_dc_error_pct chopped4_dc_error_pct chopped8_dc_error_pct \
                   sndr_loss_db

chopper-study: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/chopper.toml chopper_switch chopper --corner $(CHOPPER_CORNERS) -j $(JOBS) \
	    --out $(LONG)/chopper > build/runs/chopper-study.log 2>&1
	@for corner in $(subst $(comma),$(space),$(CHOPPER_CORNERS)); do \
	    switch=$(LONG)/chopper/spec/chopper_switch/$$corner/run.log; \
	    log=$(LONG)/chopper/spec/chopper/$$corner/command.log; \
	    echo "chopper at $$corner"; \
	    grep -E '^(edge_gain|edge_offset_mv) = ' $$switch 2>/dev/null | sed 's/^/switch run: /'; \
	    grep -Eq '^edge_gain = ' $$switch 2>/dev/null || { echo "chopper_switch at $$corner gave no figure"; exit 1; }; \
	    grep -v '^Warning' $$log 2>/dev/null; \
	    for figure in $(CHOPPER_FIGURES); do \
	        grep -Eq "^$$figure = " $$log 2>/dev/null || { echo "chopper at $$corner gave no $$figure"; exit 1; }; \
	    done; \
	done > build/runs/chopper-study.txt || { cat build/runs/chopper-study.txt; exit 1; }
	@cat build/runs/chopper-study.txt

# DC error counted from cycle 17 and from cycle 33, and the common-mode drift
# after cycle 33 from the start-up bench, at each corner and input
CM_COST_CORNERS ?= tt,slow,fast
CM_COST_INPUTS  ?= -0.5,0,0.5

cm-cost: netlists layout
	@mkdir -p build/runs
	-signoff sim benches/long/cm_cost.toml dc_window startup --corner $(CM_COST_CORNERS) --at vin_fs=$(CM_COST_INPUTS) \
	    -j $(JOBS) --out $(LONG)/cm-cost > build/runs/cm-cost.log 2>&1
	@echo "corner vin_fs w17_error_pct w33_error_pct cm_settle_cycles x1_cm_drift_mv x2_cm_33_mv x2_cm_end_mv" \
	    > build/runs/cm-cost.txt
	@for corner in $(subst $(comma),$(space),$(CM_COST_CORNERS)); do \
	    for vin in $(subst $(comma),$(space),$(CM_COST_INPUTS)); do \
	        place=$${corner}_vin_fs_$$($(PYTHON) -c "print(float('$$vin'))"); \
	        dc=$(LONG)/cm-cost/spec/dc_window/$$place/post.log; \
	        up=$(LONG)/cm-cost/spec/startup/$$place/post.log; \
	        for figure in w17_error_pct w33_error_pct; do \
	            value=$$(sed -n "s/^$$figure = //p" $$dc 2>/dev/null); \
	            [ -n "$$value" ] || { echo "dc_window at $$corner vin_fs=$$vin gave no $$figure"; exit 1; }; \
	            eval "$$figure=$$value"; \
	        done; \
	        for figure in cm_settle_cycles x1_cm_first_mv x1_cm_end_mv x2_cm_first_mv x2_cm_end_mv; do \
	            value=$$(sed -n "s/^$$figure = //p" $$up 2>/dev/null); \
	            [ -n "$$value" ] || { echo "startup at $$corner vin_fs=$$vin gave no $$figure"; exit 1; }; \
	            eval "$$figure=$$value"; \
	        done; \
	        echo "$$corner $$vin $$w17_error_pct $$w33_error_pct $$cm_settle_cycles" \
	            "$$(awk "BEGIN { printf \"%.2f\", $$x1_cm_end_mv - $$x1_cm_first_mv }") $$x2_cm_first_mv $$x2_cm_end_mv"; \
	    done; \
	done >> build/runs/cm-cost.txt || { cat build/runs/cm-cost.txt; exit 1; }
	@column -t build/runs/cm-cost.txt
