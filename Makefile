# ------------------------------------------------------------------------------
# Makefile : build, simulate and test LUF-TWINHOLD
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := bootstrap sample_gate bottom_plate clockgen ota cmfb bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/twinhold.toml
CORNER   ?= typical

.PHONY: all python-packages build netlist cosim layout layout_view test fft sim sequencer clean \
        crossings crossings-fft psrr-scaling psrr-trace reltol-compare sequencer-flow
.DELETE_ON_ERROR:

# ==============================================================================
# Main job
# ==============================================================================

all: fft

# The Python packages that the scripts and tests import
PYTHON_PACKAGES := numpy scipy pytest matplotlib

python-packages:
	python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)

# Everything the benches simulate: leaf netlists, the sequencer's co-simulation
# library and the drawn sampling core
build: python-packages netlist cosim layout

# signoff sim exits 1 when a row is missed, which is printed above and is not a
# failure of a job that goes on to read the run. Any other status (2 for a
# SIGNOFF ERROR) stops it. Use as: signoff sim ... $(MISSED_ROW_GOES_ON)
MISSED_ROW_GOES_ON = || { status=$$?; \
    if [ $$status -ne 1 ]; then echo "$@: signoff sim failed with exit status $$status"; exit $$status; fi; \
    echo "$@: a row is missed, as printed above"; }

fft: build
	@echo "fft: the whole circuit at the typical corner, from PD release through READY and"
	@echo "     128 samples (2.51 us), with and without supply ripple on two cores;"
	@echo "     about 15 to 25 minutes"
	signoff sim $(CONFIG) fft --corner typical $(MISSED_ROW_GOES_ON)
	python3 scripts/plot_spectrum.py build/signoff/twinhold.sim.fft/spec/fft/typical/record.csv doc/spectrum_typical.png

# ==============================================================================
# Leaf cells
# ==============================================================================

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/netlist -N $*.spice $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: symbols missing"; rm -f $@; exit 1; }

# ==============================================================================
# Sampling core layout
# ==============================================================================

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN   := build/netlist/drawn/bootstrap.spice build/netlist/drawn/sample_gate.spice \
           build/netlist/drawn/bottom_plate.spice

layout: build/layout/sampling_core.gds $(DRAWN)

# The drawn leaves are matched and simulated as extracted, so the netlists that
# the layout is matched against leave out their estimated wire loads.
build/netlist/drawn/%.spice: build/netlist/%.spice
	@mkdir -p build/netlist/drawn
	grep -v -i ' cparasitic ' $< > $@

build/layout/sampling_core.gds: layout/sampling_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $(CURDIR)/build/layout \
	    < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log ; exit 1 ; }
	@! grep -q '^Error' build/layout/magic.log || { grep '^Error' build/layout/magic.log ; rm -f $@ ; exit 1 ; }
	@test -s $@

# The committed view of the layout, drawn with KLayout's Python module
layout_view: build/layout/sampling_core.gds
	$(PYTHON_EXE) scripts/render_layout.py $< doc/layout_sampling_core.png

# ==============================================================================
# Sequencer co-simulation
# ==============================================================================

cosim:
	$(MAKE) -C rtl cosim

# ==============================================================================
# Sequencer logic benches in Icarus
# ==============================================================================

sequencer:
	signoff sim $(CONFIG) sequencer --out build/sequencer/bench
	signoff sim $(CONFIG) sequencer_reset --out build/sequencer/reset

# ==============================================================================
# Sequencer layout, stock OpenROAD flow
# ==============================================================================

sequencer-flow:
	flow/sequencer/run.sh
	python3 scripts/sequencer_flow.py

# ==============================================================================
# One bench at one corner
# ==============================================================================

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ==============================================================================
# Tests
# ==============================================================================

test: build
	@echo "test: the scripts' unit tests, then signoff run on each configuration in signoff/;"
	@echo "      59 minutes on 8 cores and 414 CPU-minutes by GNU time in the CI run of commit d73b800"
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac ; \
	    signoff run $$config || exit 1 ; \
	done

# ==============================================================================
# Recorded runs outside CI
# ==============================================================================

# A missed row makes signoff sim exit 1. Each run below writes its output and
# then that exit status into its log, so every case of a list runs.
LOG_STATUS = > $@ 2>&1 ; echo "signoff sim exit status $$?" >> $@

# Each crossing is a configuration, a corner and the settings on top of it.
CROSSING_fast_low_supply       := $(CONFIG) --corner fast --at vdd=1.08
CROSSING_slow_hot              := $(CONFIG) --corner slow --at temp=125
CROSSING_slow_mos_fast_passive := signoff/recorded/passives.toml --corner slow_mos_fast_passives
CROSSING_fast_mos_slow_passive := signoff/recorded/passives.toml --corner fast_mos_slow_passives
CROSSINGS       := fast_low_supply slow_hot slow_mos_fast_passive fast_mos_slow_passive
CROSSING_BENCHES := startup bootstrap_ron bootstrap_stress sample_gate_edge clockgen_phases \
                    ota_ac loop settle noise

# One log a crossing and bench (make -j4 crossings)
CROSSING_LOGS := $(foreach c,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(c)/%.log))
crossings: $(CROSSING_LOGS)
	@grep -H "^row\|error\|Error" $^ || true

crossings-fft: build/crossings/fast_low_supply/fft.log build/crossings/slow_hot/fft.log
	@grep -H "^row\|error\|Error" $^ || true

build/crossings/%.log: build
	@mkdir -p $(dir $@)
	signoff sim $(CROSSING_$(patsubst %/,%,$(dir $*))) $(notdir $*) \
	    --out build/crossings/$*.run $(LOG_STATUS)

# Supply rejection at 5 mV and 1.58 mV of ripple, slow corner (make -j2)
RIPPLE_5m   :=
RIPPLE_1m58 := --at ripple=1.58m
psrr-scaling: build/psrr_scaling/5m.log build/psrr_scaling/1m58.log
	@grep -H "psrr\|exit status" $^

build/psrr_scaling/%.log: build
	@mkdir -p $(dir $@)
	signoff sim $(CONFIG) fft --corner slow $(RIPPLE_$*) --out build/psrr_scaling/$*.run \
	    $(LOG_STATUS)

# Supply rejection with the ripple on one block group at a time, slow corner
# (make -j5 psrr-trace). The traced netlist is the product's signal path with
# one supply port for each group.
TRACE_GROUPS := bias clock core ota sequencer
psrr-trace: $(TRACE_GROUPS:%=build/trace/%.log)
	@grep -H "^psrr_trace\|exit status" $^

build/trace/signal_path_trace.spice: spice/signal_path.spice
	@mkdir -p build/trace
	sed -E -e 's/^(\.subckt|\.ends) signal_path/\1 signal_path_trace/' \
	    -e 's/^(\+ .* HOLDA HOLDB) VDD VSS$$/\1 VDD_BIAS VDD_CLOCK VDD_CORE VDD_OTA VSS/' \
	    -e 's/ VDD VSS bias$$/ VDD_BIAS VSS bias/' \
	    -e 's/ VDD VSS clockgen$$/ VDD_CLOCK VSS clockgen/' \
	    -e 's/ VDD VSS GA GB sampling_core$$/ VDD_CORE VSS GA GB sampling_core/' \
	    -e 's/ VDD VSS (ota|cmfb)$$/ VDD_OTA VSS \1/' \
	    -e 's#^\.include sampling_core\.spice#.include ../../spice/sampling_core.spice#' $< > $@
	@! grep -qw VDD $@ || { echo "$@: a block still takes VDD"; rm -f $@; exit 1; }

build/trace/%.log: build/trace/signal_path_trace.spice build
	signoff sim signoff/recorded/psrr_trace.toml psrr_trace --corner slow --at trace_$*=1 \
	    --out build/trace/$*.run $(LOG_STATUS)

# The fixture's tolerance line against the configuration's own (reltol 1e-4),
# on a copy of the benches in build/compare. For example
# make -j2 reltol-compare COMPARE_BENCH=fft CORNER=slow
COMPARE_BENCH     ?= fft
COMPARE_reference := build/compare/twinhold.toml
COMPARE_fixture   := $(CONFIG)
COMPARE_LOGS      := $(COMPARE_BENCH:%=build/compare/%_reference.log) \
                     $(COMPARE_BENCH:%=build/compare/%_fixture.log)
reltol-compare: $(COMPARE_LOGS)
	@grep -H "^$(COMPARE_BENCH)\|exit status" $^

build/compare/twinhold.toml: build
	rm -rf build/compare/benches build/compare/spice && mkdir -p build/compare
	cp -r benches spice build/compare/
	sed -i '/^\.options reltol=1e-3/d' build/compare/benches/whole_circuit.inc
	sed -e 's#^deck = "benches/#deck = "build/compare/benches/#' \
	    -e 's#--deck benches/#--deck build/compare/benches/#' $(CONFIG) > $@

build/compare/$(COMPARE_BENCH)_%.log: build/compare/twinhold.toml
	signoff sim $(COMPARE_$*) $(COMPARE_BENCH) --corner $(CORNER) \
	    --out build/compare/$(COMPARE_BENCH)_$*.run $(LOG_STATUS)

clean:
	rm -rf build

# ==============================================================================
# Mismatch samples and the worst seed's PSRR
# ==============================================================================

MISMATCH_CORNERS := typical slow fast
MISMATCH_RUN      = build/signoff/mm_$(1)/spec/mismatch

.PHONY: mismatch mismatch-table psrr-worst-seed

# The 20 samples at each corner, one corner after the other
mismatch: build
	for corner in $(MISMATCH_CORNERS); do \
	    signoff sim $(CONFIG) mismatch --corner $$corner -j 2 --out build/signoff/mm_$$corner \
	        $(MISSED_ROW_GOES_ON) ; \
	done
	$(MAKE) mismatch-table

mismatch-table:
	$(foreach corner,$(MISMATCH_CORNERS),echo "$(corner):" && \
	    python3 scripts/mismatch_table.py $(call MISMATCH_RUN,$(corner)) --corner $(corner) &&) true

# signoff draws seeds 1 to N for N samples, so the worst seed's PSRR is the
# last sample of a run of that many.
psrr-worst-seed: build
	seed=$$(python3 scripts/mismatch_table.py $(call MISMATCH_RUN,typical) --worst image_dbc) && \
	signoff sim $(CONFIG) fft --corner typical --samples $$seed -j 2 \
	    --out build/signoff/psrr_seeds $(MISSED_ROW_GOES_ON)

# ==============================================================================
# Model records outside CI
# ==============================================================================

# The parameter files of the three corners and the run that made them, for
# example make model-records MODEL_SOURCE="signoff sim ... at commit 1234567".
# The text goes through the environment, so it may hold any quoting.
MODEL_CORNERS        := typical slow fast
MODEL_PARAMS         ?= build/model
MODEL_PARAMS_typical ?= $(MODEL_PARAMS)/typical/twinhold_params.svh
MODEL_PARAMS_slow    ?= $(MODEL_PARAMS)/slow/twinhold_params.svh
MODEL_PARAMS_fast    ?= $(MODEL_PARAMS)/fast/twinhold_params.svh
MODEL_SOURCE         ?=
MODEL_SEED           ?= 1
MODEL_JOBS           ?= 2
MODEL_RECORDS        := build/model/records
MODEL_PLOTS          := model_spectrum_4096.png model_sfdr_level.png model_sfdr_frequency.png

.PHONY: model-parameters model-records

# The model's parameters at each corner from the block runs of the
# model_parameters bench (make -j3 model-parameters)
model-parameters: $(MODEL_CORNERS:%=$(MODEL_PARAMS)/%/twinhold_params.svh)

$(MODEL_PARAMS)/%/twinhold_params.svh: | build
	@mkdir -p $(dir $@)
	signoff sim $(CONFIG) model_parameters --corner $* --out $(MODEL_PARAMS)/$*.run \
	    > $(MODEL_PARAMS)/$*.log 2>&1 || { cat $(MODEL_PARAMS)/$*.log ; exit 1 ; }
	cp $(MODEL_PARAMS)/$*.run/spec/model_parameters/$*/twinhold_params.svh $@
	@cat $(MODEL_PARAMS)/$*.log


model-records: export MODEL_SOURCE := $(MODEL_SOURCE)
model-records:
	python3 scripts/model_records.py \
	    $(foreach corner,$(MODEL_CORNERS),--params $(corner)=$(MODEL_PARAMS_$(corner))) \
	    --out $(MODEL_RECORDS) --seed $(MODEL_SEED) --jobs $(MODEL_JOBS) --source "$$MODEL_SOURCE"
	cp $(MODEL_PLOTS:%=$(MODEL_RECORDS)/%) doc/
	@mkdir -p doc/records
	cp $(MODEL_RECORDS)/summary.txt doc/records/model.txt
