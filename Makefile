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

.PHONY: all netlist cosim test fft sim clean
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

clean:
	rm -rf build

# ==============================================================================
# Mismatch samples and the worst seed's PSRR
# ==============================================================================

MISMATCH_RUN := build/signoff/mm/spec/mismatch

.PHONY: mismatch mismatch-table psrr-worst-seed

mismatch: netlist
	signoff sim $(CONFIG) mismatch --corner typical -j 2 --out build/signoff/mm \
	    || echo "mismatch: a row is missed, as printed above"
	python3 scripts/mismatch_table.py $(MISMATCH_RUN)

mismatch-table:
	python3 scripts/mismatch_table.py $(MISMATCH_RUN)

# signoff draws seeds 1 to N for N samples, so the worst seed's PSRR is the
# last sample of a run of that many.
psrr-worst-seed: netlist cosim
	seed=$$(python3 scripts/mismatch_table.py $(MISMATCH_RUN) --worst image_dbc) && \
	signoff sim $(CONFIG) psrr --corner typical --samples $$seed -j 2 \
	    --out build/signoff/psrr_seeds || echo "psrr-worst-seed: a row is missed, as printed above"
