# ------------------------------------------------------------------------------
# Makefile : sequencer co-simulation library and checks
# ------------------------------------------------------------------------------

ROOT      := $(abspath ..)
PDK_ROOT  ?= /opt/pdk
COSIM_DIR := $(ROOT)/build/cosim
LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

CORE_SOURCES := wake_control.sv
TOP_SOURCES  := wake_sequencer.sv $(CORE_SOURCES)

.PHONY: all cosim lint clean

all: cosim

# ==============================================================================
# d_cosim library
# ==============================================================================

cosim: $(COSIM_DIR)/wake_cosim.so

# vlnggen names its library after the first argument ending in .v, so the
# wrapper is copied under that extension. Verilator still reads it as
# SystemVerilog. ngspice exits 0 even when vlnggen fails, so the library
# itself is tested.
$(COSIM_DIR)/wake_cosim.so: wake_cosim.sv $(CORE_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp wake_cosim.sv $(COSIM_DIR)/wake_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module wake_cosim \
	    wake_cosim.v $(addprefix $(CURDIR)/,$(CORE_SOURCES)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log ; exit 1 ; }
	@test -s $@ || { cat $(COSIM_DIR)/vlnggen.log ; echo "vlnggen made no $@" ; exit 1 ; }

# ==============================================================================
# Lint and synthesis check
# ==============================================================================

lint:
	verilator --lint-only -Wall --top-module wake_cosim wake_cosim.sv $(CORE_SOURCES)
	yosys -q -p "read_liberty -lib $(LIBERTY); read_slang $(TOP_SOURCES) --top wake_sequencer; \
	    synth -top wake_sequencer; check -assert"

clean:
	rm -rf $(COSIM_DIR)
