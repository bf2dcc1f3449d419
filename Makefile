# ==========================================================================
# Makefile: build, unit tests and sign-off of Saccade-Sigma
# ==========================================================================
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias clkgen ota1 ota2 comparator scnet1 scnet2
NETLISTS := $(CELLS:%=build/cells/%.spice)
# configurations in signoff/; NAME.limits.toml: included locked limits
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all cells pydeps unit signoff test convert cmpoffset200 gain200 trim200 crossings clean layout layout-png pex symmetry
all: cells

# ---- Python packages the measurement code imports ----
pydeps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- leaf cells: xschem netlists with the kit symbols' junction areas; an unlabelled pin fails ----
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }
	@! grep -qiE '(^| )net[0-9]+( |$$)' $@ || { echo "netlist of $* has unnamed nets:"; grep -iE '(^| )net[0-9]+( |$$)' $@; exit 1; }

cells: $(NETLISTS)

# ---- ota1 layout: layout/ota1.tcl in Magic, batch mode ----
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ota1.gds
build/layout/ota1.gds: layout/ota1.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota1.tcl >magic.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@ (build/layout/magic.log)"; tail -20 build/layout/magic.log; exit 1; }

# ---- ota1 extraction: flat, capacitance only, fingers merged, canonical order, ports checked ----
pex: build/layout/ota1_merged.spice
build/layout/ota1_merged.spice: build/layout/ota1.gds build/cells/ota1.spice layout/extract.tcl layout/merge.py
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl >extract.log 2>&1 </dev/null
	@test -s build/layout/ota1_ext.spice || { echo "magic wrote no build/layout/ota1_ext.spice (build/layout/extract.log)"; exit 1; }
	$(PYTHON) layout/merge.py build/layout/ota1_ext.spice $@ build/cells/ota1.spice

# ---- mirrored nets of the extraction: junction area, total capacitance, couplings (review W2, W5) ----
# limits: 2 % (junction area, total capacitance), 2 % or 1 fF (each coupling); CI runs it before signoff
symmetry: build/layout/ota1_merged.spice layout/symmetry.py
	$(PYTHON) layout/symmetry.py build/layout/ota1_merged.spice

# ---- layout picture ----
layout-png: doc/plots/ota1_layout.png
doc/plots/ota1_layout.png: build/layout/ota1.gds layout/plot.py
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $< $@

# ---- unit tests, sign-off (every configuration, each verdict last), CI ----
unit: pydeps
	$(PYTHON) -m pytest -q tests

signoff: cells pex symmetry
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$rc

test: cells unit signoff

# ---- sine bench at typical and its plot ----
convert: cells pex pydeps
	signoff sim signoff/saccade.toml conv --corner tt
	@mkdir -p doc/plots
	$(PYTHON) -m meas.plot_conv build/signoff/saccade.sim.conv/spec/conv/tt/conv.dat doc/plots/convert.png

# ---- records outside CI (results in doc/design-notes.md) ----
# comparator input offset, 200 fixed mismatch seeds, tt (V9)
cmpoffset200: cells pex
	signoff sim signoff/saccade.toml cmpoffset --corner tt --samples 200
	@echo "values: build/signoff/saccade.sim.cmpoffset/spec/values.csv"

# each OTA's signed open-loop DC gain, 200 seeds, tt, ss_cold, ff_hot (V3)
gain200: cells pex
	@rc=0; for c in tt ss_cold ff_hot; do \
	  echo "== gain $$c"; \
	  signoff sim signoff/saccade.toml gain --corner $$c --samples 200 -j 2 --out build/gain200/$$c || { echo "== gain $$c FAILED"; rc=1; }; \
	  echo "values: build/gain200/$$c/spec/values.csv"; \
	done; exit $$rc

# trim DAC carry steps, 200 fixed mismatch seeds, tt (W1): least and largest step over the samples
trim200: cells pex
	signoff sim signoff/saccade.toml trimdac --corner tt --samples 200 -j 2 --out build/trim200
	@echo "values: build/trim200/spec/values.csv"

# each block's shortest bench at the crossing corners (V8); --at temp keeps each corner's own
# temperature, which a row's `at` list would otherwise replace
XBENCHES ?= clkgen switch comparator cmpoffset trim settle stab
XCORNERS ?= x_ss_1v7_cold:-40 x_ff_1v7_hot:85 x_ss_rc_low:85 x_ff_rc_high:-40
crossings: cells pex
	@rc=0; for b in $(XBENCHES); do for ct in $(XCORNERS); do c=$${ct%%:*}; t=$${ct##*:}; \
	  echo "== $$b $$c $$t C"; signoff sim benches/crossings.toml $$b --corner $$c --at temp=$$t --samples 0 \
	  --out build/crossings/$$c.$$b || { echo "== $$b $$c FAILED"; rc=1; }; \
	done; done; exit $$rc

# ---- offset reader: the Icarus benches and the stock OpenROAD flow, outside signoff ----
# results in build/logic and build/flow; signoff runs the same commands as the benches logic and flow
.PHONY: logic-bench logic-flow
logic-bench: pydeps
	$(PYTHON) -m tb.run_logic

logic-flow: pydeps
	flow/run.sh

# ---- behavioural model outside CI (results in doc/design-notes.md, section Behavioural model) ----
MODEL_CORNERS ?= tt ss_cold ff_hot

.PHONY: sndr sndr-sweep spectrum64k
# the model bench at every corner, each at -40, 27 and 85 C (the sndr row's list), then the plot
sndr: cells pex
	@rc=0; for c in $(MODEL_CORNERS); do \
	  echo "== model $$c"; \
	  signoff sim signoff/saccade.toml model --corner $$c --samples 0 -j 2 --out build/model/$$c || { echo "== model $$c FAILED"; rc=1; }; \
	done; \
	mkdir -p doc/plots; \
	$(PYTHON) -m model.report corners doc/plots/model_spectrum.png $(MODEL_CORNERS:%=build/model/%) || rc=1; exit $$rc

# SNDR against the input level, on the block runs of tt at 27 C
sndr-sweep: cells pex
	signoff sim signoff/saccade.toml model --corner tt --samples 0 --at temp=27 --out build/model/sweep
	$(PYTHON) -m model.report sweep build/model/sweep

# one 2^16-point spectrum at tt, 27 C, and the share of each noise
spectrum64k: cells pex
	signoff sim signoff/saccade.toml model --corner tt --samples 0 --at temp=27 --out build/model/s64k
	@mkdir -p doc/plots
	$(PYTHON) -m model.report spectrum64k doc/plots/model_spectrum64k.png build/model/s64k

# ---- datasheet figures: the trim transfer curve (tt, three temperatures) and the area estimate ----
.PHONY: trim-plot area
trim-plot: cells pex pydeps
	signoff sim signoff/saccade.toml trim --corner tt --samples 0 --out build/trimplot
	@mkdir -p doc/plots
	$(PYTHON) -m meas.plot_trim doc/plots/trim_curve.png build/trimplot/spec/trim/tt_temp_{-40,27,85}/run.log

area: cells layout
	$(PYTHON_EXE) doc/area.py build/layout/ota1.gds build/cells

clean:
	rm -rf build
