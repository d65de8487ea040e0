CELLS := lna_input lna_gbias lna_bias lna_tank lna_follower
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all function schematics layout layout-plot test pytest signoff plots clean

all: $(NETLISTS) build/cells/lna_bias.sch

# xschem exits 0 even when it writes nothing, so the netlist is checked for its subcircuit.
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $* written"; rm -f $@; exit 1; }

# lna_bias.sch is typed out by its script, and signoff holds the committed copy to this one.
build/cells/lna_bias.sch: cells/lna_bias.py
	@mkdir -p $(@D)
	$(PYTHON) $< > $@

# The drawn core is judged against the leaves and the core together.
build/cells/ilmatch_core.spice: $(NETLISTS) spice/ilmatch_core.spice
	cat $^ > $@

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

schematics: build/cells/lna_bias.sch
	cp $< cells/lna_bias.sch

function: all
	signoff sim signoff/ilmatch.toml function --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all build/cells/ilmatch_core.spice layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

# Needs the tables of a finished signoff run.
plots:
	$(PYTHON) doc/plot_ac.py doc/ac_corners.png

clean:
	rm -rf build
