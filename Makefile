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

.PHONY: all netlist cosim layout layout_view test fft sim clean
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
# Sampling core layout
# ==============================================================================

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN   := build/netlist/drawn/bootstrap.spice build/netlist/drawn/sample_gate.spice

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
# One bench at one corner
# ==============================================================================

sim: netlist cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ==============================================================================
# Tests
# ==============================================================================

test: netlist cosim layout
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac ; \
	    signoff run $$config || exit 1 ; \
	done

clean:
	rm -rf build
