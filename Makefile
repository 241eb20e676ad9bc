# DIGHOP build: gm/ID tables, sizing reports, the sequencer's co-simulation library and its
# transistor netlist. Nothing here is committed; everything lands in build/.

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
BUILD := build

.PHONY: all gmid sizing cosim synth layout layout-plots wireloads test signoff clock crossings lfsr-stages datasheet clean

all: gmid sizing cosim synth layout

# gm/ID tables
# typical at 27 C, slow at -20 C and fast at 85 C for the headroom and range checks
gmid: $(BUILD)/gmid/.done
$(BUILD)/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid/ss_m20 --corner ss --temp -20
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid/ff_85 --corner ff --temp 85
	touch $@

# Sizing reports, one per block
SIZING := $(wildcard sizing/*.py)
sizing: $(patsubst sizing/%.py,$(BUILD)/sizing/%.txt,$(SIZING))
$(BUILD)/sizing/%.txt: sizing/%.py $(BUILD)/gmid/.done dighop/gmid.py
	@mkdir -p $(dir $@)
	$(PYTHON) $< > $@.tmp && mv $@.tmp $@

# Sequencer co-simulation library for d_cosim (Verilator)
# vlnggen names the library after the first source ending in .v, so the SystemVerilog is
# copied under that name and Verilator is told with -sv. --x-initial-edge lets EN held low
# from time zero reset the LFSR, which Verilator would otherwise not see as an edge.
COSIM := $(BUILD)/cosim
cosim: $(COSIM)/sequencer_cosim.so
$(COSIM)/sequencer_cosim.so: rtl/sequencer_cosim.sv rtl/sequencer.sv
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cp rtl/sequencer_cosim.sv $(COSIM)/sequencer_cosim.v
	cp rtl/sequencer.sv $(COSIM)/sequencer.v
	cd $(COSIM) && ngspice vlnggen -- -sv --x-initial-edge --top-module sequencer_cosim sequencer_cosim.v sequencer.v \
	    > vlnggen.log 2>&1 || (tail -20 vlnggen.log; false)
	@test -f $@ || (tail -20 $(COSIM)/vlnggen.log; echo "vlnggen made no $@"; false)

# Sequencer in sky130_fd_sc_hd cells, as transistors
SEQUENCER := $(BUILD)/sequencer
synth: $(SEQUENCER)/sequencer_hd.spice
$(SEQUENCER)/sequencer_hd.v: rtl/sequencer.sv tools/synth_sequencer.tcl
	@mkdir -p $(dir $@)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l $(SEQUENCER)/yosys.log -c tools/synth_sequencer.tcl
$(SEQUENCER)/sequencer_hd.spice: $(SEQUENCER)/sequencer_hd.v tools/hd2spice.py
	$(PYTHON) tools/hd2spice.py $< --out $@ --name sequencer_hd \
	    --ports VDD VSS CLK EN FIXED T6 T5 T4 T3 T2 T1 T0

# Sequencer through the stock OpenROAD flow on sky130hd (flow/config.mk), outputs in build/flow;
# prints the routed design's worst setup and hold slack and its detailed-route violations
.PHONY: flow
flow:
	$(PYTHON) -m dighop.benches.flow --out $(BUILD)/flow

# Drawn cells: GDS in build/gds (never committed), and the datasheet's PNG of each
# cell in doc/img, committed and regenerated only on request.
DRAWN := $(patsubst layout/%.py,%,$(filter-out layout/kit.py,$(wildcard layout/*.py)))
layout: $(patsubst %,$(BUILD)/gds/%.gds,$(DRAWN))
$(BUILD)/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON) layout/$*.py --out $(BUILD)/gds
layout-plots:
	for cell in $(DRAWN); do $(PYTHON) layout/$$cell.py --out $(BUILD)/gds --png doc/img/layout_$$cell.png || exit 1; done

wireloads:
	$(PYTHON) tools/wireload.py --check spice/vtoi.spice spice/dac.spice spice/comp_hi.spice \
	    spice/comp_lo.spice spice/control.spice spice/bank.spice

# Whole clock at typical, untrimmed at TRIM = 16, then every period with its code
clock: all
	signoff sim signoff/dighop.toml clock --corner tt
	$(PYTHON) -m dighop.periods $(BUILD)/signoff/dighop.sim.clock/spec/clock/tt --png $(BUILD)/clock_periods.png

# The reset test's real run needs the sequencer's gate netlist
test: $(SEQUENCER)/sequencer_hd.v
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dighop.toml

# Crossings of the specification's ranges, outside CI, recorded in doc/crossings.rst.
# Each run goes on after a miss, and the target fails at the end if any run failed or missed.
CROSSINGS := crossings/dighop_crossings.toml
CROSSING_RUNS := \
    $(foreach corner,ss_cold_low ff_hot_low_vdd,$(foreach bench,vtoi_loop dac comp_hi_noise \
        comp_lo_noise bank_steps trim startup,$(bench):$(corner))) \
    jitter:ff_hot_low_vdd \
    trim+sheets_poly_high:poly_high_nd_low trim+sheets_poly_low:poly_low_nd_high \
    trim+sheets_poly_high:ss_cold_poly_high_nd_low trim+sheets_poly_low:ff_hot_poly_low_nd_high

# sign-off corners for comparison, from the project's own configurations
CROSSING_REFERENCES := dighop:trim:tt dighop:trim:ss_cold dighop:trim:ff_hot \
    dighop_comp_lo:comp_lo_noise:ff_hot

crossings: all
	@mkdir -p $(BUILD)/crossings; failed=0; \
	for run in $(CROSSING_RUNS) $(addprefix signoff/,$(CROSSING_REFERENCES)); do \
	    case $$run in signoff/*) config=$${run%%:*}.toml; run=$${run#*:};; *) config=$(CROSSINGS);; esac; \
	    benches=$$(echo $${run%%:*} | tr + ' '); corner=$${run##*:}; out=$(BUILD)/crossings/$${run%%[+:]*}.$$corner; \
	    echo "signoff sim $$config $$benches --corner $$corner --samples 0 -j 1 --out $$out"; \
	    signoff sim $$config $$benches --corner $$corner --samples 0 -j 1 --out $$out > $$out.log 2>&1 || failed=1; \
	    grep -e '^row ' -e 'failed' $$out.log; \
	done; \
	exit $$failed

# LFSR stages and code mapping compared with the model, outside CI, from the model bench's
# parameters at each corner (a signoff run by default); LFSR_RUN names that run in the document
LFSR_PARAMS ?= $(BUILD)/signoff/dighop/spec/model/{corner}/model_params.txt
lfsr-stages:
	@test -n "$(LFSR_RUN)" || { echo "set LFSR_RUN to the name of the run that made $(LFSR_PARAMS)"; false; }
	$(PYTHON) tools/lfsr_stages.py --params '$(LFSR_PARAMS)' --run "$(LFSR_RUN)"

# Datasheet tables and plots, and the README's Results table, from the last sign-off run (build/signoff), which DATASHEET_RUN names
datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "set DATASHEET_RUN to the name of the run in build/signoff"; false; }
	$(PYTHON) tools/datasheet.py --run "$(DATASHEET_RUN)"
	$(PYTHON) tools/phase_noise_plot.py $(BUILD)/signoff/dighop --run "$(DATASHEET_RUN)"

clean:
	rm -rf $(BUILD)
