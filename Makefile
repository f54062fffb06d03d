# wold-tx build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := pa_core pa_core_bodytied bias detector comparator test_mux
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists rtl unit signoff test main clean

all: netlists rtl

netlists: $(NETLISTS)

# Netlist one xschem leaf as a subcircuit
# xschem exits 1 with no netlist when HOME lacks .xschem, so the folder is made first.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) >$(BUILD)/netlist/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/netlist/$*.log; exit 1; }

# Compile the sequencer for co-simulation
rtl: $(BUILD)/rtl/test_sequencer.vvp

$(BUILD)/rtl/test_sequencer.vvp: rtl/test_sequencer.sv rtl/test_sequencer_cosim.sv
	@mkdir -p $(@D)
	@echo "compile sequencer"
	@iverilog -g2012 -o $@ $^

# Test the measurement code
unit:
	python3 -m pytest -q tests

# Run every sign-off check and show what is still open
signoff: all
	@status=0; signoff run signoff/wold_tx.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit signoff

# Run the whole circuit at the typical corner
main: all
	signoff sim signoff/wold_tx.toml tx_top --corner tt

clean:
	rm -rf $(BUILD)
