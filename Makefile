# DIGHOP build: gm/ID tables, sizing reports, the sequencer's co-simulation library and its
# transistor netlist. Nothing here is committed; everything lands in build/.

PYTHON ?= python3
BUILD := build

.PHONY: all gmid sizing cosim synth wireloads test signoff clean

all: gmid sizing cosim synth

# gm/ID tables
gmid: $(BUILD)/gmid/.done
$(BUILD)/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid
	touch $@

# Sizing reports, one per block
SIZING := $(wildcard sizing/*.py)
sizing: $(patsubst sizing/%.py,$(BUILD)/sizing/%.txt,$(SIZING))
$(BUILD)/sizing/%.txt: sizing/%.py $(BUILD)/gmid/.done dighop/gmid.py
	@mkdir -p $(dir $@)
	$(PYTHON) $< > $@.tmp && mv $@.tmp $@

# Sequencer co-simulation library for d_cosim (Verilator)
cosim:

# Sequencer in sky130_fd_sc_hd cells, as transistors
synth:

wireloads:
	$(PYTHON) tools/wireload.py --check spice/vtoi.spice spice/dac.spice spice/comp_hi.spice \
	    spice/comp_lo.spice spice/control.spice spice/bank.spice

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dighop.toml

clean:
	rm -rf $(BUILD)
