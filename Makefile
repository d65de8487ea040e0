CELLS := lna_input lna_gbias lna_bias lna_tank lna_follower lna_mode
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all function layout layout-plot test pytest signoff plots records crossings fixed-current operating linearity noise-budget clean

all: $(NETLISTS) build/cells/ilmatch_core.spice build/model/ilmatch.osdi

# xschem exits 0 even when it writes nothing, so the netlist is checked for its subcircuit.
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $* written"; rm -f $@; exit 1; }

# The drawn core is judged against the leaves and the core together.
build/cells/ilmatch_core.spice: $(NETLISTS) spice/ilmatch_core.spice
	cat $^ > $@

build/model/ilmatch.osdi: model/ilmatch.va
	@mkdir -p $(@D)
	openvaf $< -o $@

layout: build/layout/ilmatch_core.gds

build/layout/ilmatch_core.gds: layout/ilmatch_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/$< $(CURDIR)/$@ < /dev/null
	@test -s $@ || { echo "$@: not written"; exit 1; }

# KLayout's Python module draws the picture from the built GDS.
layout-plot: doc/layout.png

doc/layout.png: build/layout/ilmatch_core.gds doc/plot_layout.py
	$(LAYOUT_PYTHON) doc/plot_layout.py $< $@

function: all layout
	signoff sim signoff/ilmatch.toml function --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

# RECORDS
# Runs outside CI whose figures are kept in the design notes. Each line is what signoff sim
# printed for one bench at one corner.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := ss_low_passives ff_high_passives ss_high_supply_hot ff_low_supply_cold
BENCHES := function ac noise startup stability power mode loop

# One bench at one corner of the records configuration, printing its figures line. A failed
# run prints its log and is marked, the target goes on with the rest, and fails at the end.
FAILED_RECORDS := build/records/failed
record = if signoff sim benches/records.toml $(1) --corner $(2) $(3) > build/records/run.log 2>&1; \
	then grep "^$(1) $(2):" build/records/run.log; \
	else cat build/records/run.log; echo "$(1) $(2)" >> $(FAILED_RECORDS); fi
start_records = mkdir -p build/records; rm -f $(FAILED_RECORDS)
end_records = test ! -e $(FAILED_RECORDS) || { echo "failed record runs:"; cat $(FAILED_RECORDS); exit 1; }

records: crossings fixed-current operating linearity

crossings: all layout
	@$(start_records)
	@for corner in $(CROSSINGS); do \
		for bench in $(BENCHES); do $(call record,$$bench,$$corner,); done; \
		$(call record,operating,$$corner,--schematic); \
	done | tee build/records/crossings.txt
	@$(end_records)

fixed-current: all
	@$(start_records)
	@for corner in $(CORNERS); do for bench in ac fixed; do \
		$(call record,$$bench,$$corner,--schematic); \
	done; done | tee build/records/fixed_current.txt
	@$(end_records)

operating: all
	@$(start_records)
	@for corner in $(CORNERS); do $(call record,operating,$$corner,--schematic); done \
		| tee build/records/operating.txt
	@$(end_records)

# The model's two-tone and compression sweeps at every corner in both modes, the transistors'
# two-tone in HG at tt and the cold corners, and the transistors' compression in HG and their
# two-tone and compression in HL at tt and ss_cold, each on the extracted core. The tables are
# kept in build/records/linearity for the datasheet's plot.
TWO_TONE_CORNERS := tt ss_cold ff_cold
TRANSISTOR_CORNERS := tt ss_cold
LINEARITY := build/records/linearity
MODEL_TABLES := twotone compression parameters twotone_hl compression_hl parameters_hl

# One record bench at one corner, its figures line, and its table, where it ran, copied to the
# corner's folder
linearity_record = $(call record,$(1),$(2),); \
	table=build/signoff/records.sim.$(1)/spec/$(1)/$(2)/$(3).txt; \
	if [ -e $$table ]; then mkdir -p $(LINEARITY)/$(2); cp $$table $(LINEARITY)/$(2)/; fi

linearity: all layout
	@$(start_records)
	@mkdir -p $(LINEARITY)
	@for corner in $(CORNERS); do \
		$(call record,model,$$corner,); \
		mkdir -p $(LINEARITY)/model/$$corner; \
		for table in $(MODEL_TABLES); do \
			cp build/signoff/records.sim.model/spec/model/$$corner/$$table.txt $(LINEARITY)/model/$$corner/ \
				|| echo "model $$corner" >> $(FAILED_RECORDS); \
		done; \
	done | tee $(LINEARITY)/model.txt
	@for corner in $(TWO_TONE_CORNERS); do \
		$(call linearity_record,two_tone,$$corner,twotone); \
	done | tee $(LINEARITY)/two_tone.txt
	@for corner in $(TRANSISTOR_CORNERS); do \
		$(call linearity_record,compression,$$corner,compression); \
		$(call linearity_record,two_tone_hl,$$corner,twotone_hl); \
		$(call linearity_record,compression_hl,$$corner,compression_hl); \
	done | tee $(LINEARITY)/transistors.txt
	@$(end_records)

# Each group's share of F - 1 at 2.44 GHz in HG, on the extracted core and on the schematic
NOISE_CORNERS := tt ss_hot

noise-budget: all layout
	@$(start_records)
	@for corner in $(NOISE_CORNERS); do \
		$(call record,noise_budget,$$corner,); \
		$(call record,noise_budget,$$corner,--schematic) | sed 's/^noise_budget/noise_budget schematic/'; \
	done | tee build/records/noise_budget.txt
	@$(end_records)

# Needs the tables of a finished signoff run.
plots:
	$(PYTHON) doc/plot_ac.py doc/ac_corners.png
	$(PYTHON) doc/plot_datasheet.py

clean:
	rm -rf build

# LNA_CTRL FLOW
# The stock OpenROAD flow on lna_ctrl in build/flow, and the datasheet's picture of its GDS
FLOW_RESULTS := build/flow/results/sky130hd/lna_ctrl/base

.PHONY: flow flow-plot

flow: $(FLOW_RESULTS)/6_final.gds

$(FLOW_RESULTS)/6_final.gds: rtl/lna_ctrl.sv flow/config.mk flow/lna_ctrl.sdc flow/post_cts.tcl flow/run.sh
	flow/run.sh build/flow

flow-plot: doc/lna_ctrl.png

doc/lna_ctrl.png: $(FLOW_RESULTS)/6_final.gds doc/plot_layout.py
	$(LAYOUT_PYTHON) doc/plot_layout.py $< $@

# CO-SIMULATION
# The mode bench runs lna_ctrl in Icarus through d_cosim, from this image.
COSIM_IMAGE := build/cosim/lna_ctrl_cosim.vvp

all: $(COSIM_IMAGE)

$(COSIM_IMAGE): benches/lna_ctrl_cosim.sv rtl/lna_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s lna_ctrl_cosim -o $@ $^
