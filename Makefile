# ------------------------------------------------------------------------------
# Makefile : build, simulate and test LUF-TWINHOLD
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := bootstrap sample_gate clockgen ota cmfb bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/twinhold.toml
CORNER   ?= typical

.PHONY: all netlist cosim test fft sim clean crossings crossings-fft psrr-scaling \
        psrr-trace reltol-compare
.DELETE_ON_ERROR:

# ==============================================================================
# Main job
# ==============================================================================

all: fft

# signoff sim exits 1 when a row is missed, which is printed above and is not a
# failure of this job. A run that made no record still stops at the plot, since
# signoff empties its run folder first.
fft: netlist cosim
	signoff sim $(CONFIG) fft --corner typical || echo "fft: a row is missed at typical, as printed above"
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
# Sequencer co-simulation
# ==============================================================================

cosim:
	$(MAKE) -C rtl cosim

# ==============================================================================
# One bench at one corner
# ==============================================================================

sim: netlist cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ==============================================================================
# Tests
# ==============================================================================

test: netlist cosim
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac ; \
	    signoff run $$config || exit 1 ; \
	done

# ==============================================================================
# Recorded runs outside CI
# ==============================================================================

# Each crossing is a configuration, a corner and the settings on top of it.
CROSSING_fast_low_supply       := $(CONFIG) --corner fast --at vdd=1.08
CROSSING_slow_hot              := $(CONFIG) --corner slow --at temp=125
CROSSING_slow_mos_fast_passive := signoff/crossings/passives.toml --corner slow_mos_fast_passives
CROSSING_fast_mos_slow_passive := signoff/crossings/passives.toml --corner fast_mos_slow_passives
CROSSINGS       := fast_low_supply slow_hot slow_mos_fast_passive fast_mos_slow_passive
CROSSING_BENCHES := startup bootstrap_ron bootstrap_stress sample_gate_edge clockgen_phases \
                    ota_ac loop settle noise

# One log a crossing and bench. A missed row is recorded in the log, not
# stopped on, so every case of the list runs (make -j4 crossings).
CROSSING_LOGS := $(foreach c,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(c)/%.log))
crossings: $(CROSSING_LOGS)
	@grep -H "^row\|error\|Error" $^ || true

crossings-fft: build/crossings/fast_low_supply/fft.log build/crossings/slow_hot/fft.log
	@grep -H "^row\|error\|Error" $^ || true

build/crossings/%.log: netlist cosim
	@mkdir -p $(dir $@)
	signoff sim $(CROSSING_$(patsubst %/,%,$(dir $*))) $(notdir $*) \
	    --out build/crossings/$*.run > $@ 2>&1 ; echo "signoff sim exit status $$?" >> $@

# Supply rejection at 5 mV and 1.58 mV of ripple, slow corner (make -j2)
RIPPLE_5m   :=
RIPPLE_1m58 := --at ripple=1.58m
psrr-scaling: build/psrr_scaling/5m.log build/psrr_scaling/1m58.log
	@grep -H "psrr\|exit status" $^

build/psrr_scaling/%.log: netlist cosim
	@mkdir -p $(dir $@)
	signoff sim $(CONFIG) psrr --corner slow $(RIPPLE_$*) --out build/psrr_scaling/$*.run \
	    > $@ 2>&1 ; echo "signoff sim exit status $$?" >> $@

# The fixture's tolerance line against the configuration's own (reltol 1e-4),
# on a copy of the benches in build/compare (make -j2 reltol-compare CORNER=slow)
COMPARE_reference := build/compare/twinhold.toml
COMPARE_fixture   := $(CONFIG)
reltol-compare: build/compare/reference.log build/compare/fixture.log
	@grep -H "^fft\|exit status" $^

build/compare/twinhold.toml: netlist cosim
	rm -rf build/compare && mkdir -p build/compare
	cp -r benches spice build/compare/
	sed -i '/^\.options reltol=1e-3/d' build/compare/benches/whole_circuit.inc
	sed 's#^deck = "benches/#deck = "build/compare/benches/#' $(CONFIG) > $@

build/compare/%.log: build/compare/twinhold.toml
	signoff sim $(COMPARE_$*) fft --corner $(CORNER) --out build/compare/$*.run \
	    > $@ 2>&1 ; echo "signoff sim exit status $$?" >> $@

clean:
	rm -rf build
