# wold-tx build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build

LEAVES := pa_core pa_core_bodytied bias detector comparator test_mux
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
DRAWN := bias
LAYOUTS := $(DRAWN:%=$(BUILD)/gds/%.gds)
CONFIGS := signoff/wold_tx.toml $(DRAWN:%=signoff/%.toml)

.PHONY: all netlists layouts picture rtl unit signoff test main clean

all: netlists layouts rtl $(BUILD)/stress_nodes.spice $(BUILD)/tx_top_windows.spice

netlists: $(NETLISTS)

# Netlist one xschem leaf as a subcircuit
# xschem exits 1 with no netlist when HOME lacks .xschem, so the folder is made first.
$(BUILD)/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(abspath $(XSCHEMRC)) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) >$(BUILD)/netlist/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/netlist/$*.log; exit 1; }

# Draw a block with the kit's device generators in Magic
layouts: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "layout $*"
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@grep "^$*:" $(@D)/$*.log
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# Redraw the committed picture of the bias layout
picture: $(BUILD)/gds/bias.gds
	@$(PYTHON_EXE) layout/picture.py $< doc/bias_layout.png 640

# List the nodes that the stress figure reads
$(BUILD)/stress_nodes.spice: $(NETLISTS) $(wildcard spice/*.spice) measure/stress.py
	@echo "list stress nodes"
	@python3 -m measure.stress $(NETLISTS) $(wildcard spice/*.spice) > $@

# Write the tester's windows from the nominal detector law
# The small drive must show at least 10 dB of gain, the function drive at least
# 8 dBm, each less the detector's 2 dB error.
$(BUILD)/tx_top_windows.spice: measure/detector_law.py
	@mkdir -p $(@D)
	@echo "write tester windows"
	@python3 -m measure.detector_law --windows window_low_small=-4 window_high_small=12 \
	  window_low_compressed=6 > $@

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
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit signoff

# Run the whole circuit at the typical corner
main: all
	signoff sim signoff/wold_tx.toml tx_top --corner tt

clean:
	rm -rf $(BUILD)
