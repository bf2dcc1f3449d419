# Saccade-Sigma: build the leaf cells from their xschem sources, run the unit tests and sign-off.
# `make test` is what CI runs (.ci/run); `make convert` runs the sine bench at typical and plots it.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias clkgen ota1 ota2 comparator scnet1 scnet2
NETLISTS := $(CELLS:%=build/cells/%.spice)
# every configuration in signoff/; NAME.limits.toml files are the included (locked) limits, not configurations
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all cells unit signoff test convert clean
all: cells

# xschem writes the subcircuit with the kit symbols' junction-area expressions; a pin that misses its
# label would appear as an unnamed net, which the check after it refuses.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }
	@! grep -qiE '(^| )net[0-9]+( |$$)' $@ || { echo "netlist of $* has unnamed nets:"; grep -iE '(^| )net[0-9]+( |$$)' $@; exit 1; }

cells: $(NETLISTS)

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the last line of each is its verdict.
signoff: cells
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$rc

test: cells unit signoff

convert: cells
	signoff sim signoff/saccade.toml conv --corner tt
	@mkdir -p docs/plots
	$(PYTHON) -m meas.plot_conv build/signoff/saccade.sim.conv/spec/conv/tt/conv.dat docs/plots/convert.png

clean:
	rm -rf build
