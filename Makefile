# ----------------------------------------------------------------------------
# Makefile: builds, runs and tests the Ocapick receiver
# ----------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PY         := .venv/bin/python
VENV_PATH  := PATH=$(CURDIR)/.venv/bin:$$PATH
LEAVES     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LANE_RUN   := build/signoff/ocapick.sim.lane_long/spec/lane_long/tt

.PHONY: all netlist venv test lane clean plots delimiter crossed sign-settle layout layout-plot flow flow-plot

all: netlist

# ---------------------------------------------------------------- netlists
# xschem writes the top cell as **.subckt comments; the deck-includable form has real lines.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# The quad's schematic for LVS: the sampler's netlist, then the quad's own subcircuit.
build/netlist/sampler_quad.spice: build/netlist/sampler.spice cells/sampler_quad.spice
	cat $^ > $@

netlist: $(NETLISTS) build/netlist/sampler_quad.spice

# ---------------------------------------------------------------- layout
# The sampler quad, drawn by a Magic script (build/layout/sampler_quad.log). Magic writes rppd
# without its EXTBlock layer, which the kit's decks need: a KLayout step adds it.
layout: build/layout/sampler_quad.gds build/layout/sampler_quad_sim.spice
build/layout/sampler_quad.gds: cells/sampler_quad.tcl cells/sampler_quad_gds.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) cells/sampler_quad.tcl < /dev/null > build/layout/sampler_quad.log 2>&1
	@test -s $@ || { tail -20 build/layout/sampler_quad.log; echo "layout: no $@"; exit 1; }
	$(KLAYOUT_PY) cells/sampler_quad_gds.py extblock $@

# The netlist the benches simulate: Magic's extraction with each device's fingers merged, which
# halves the quad's device count (doc/notes/sampler_quad-extraction-cost.md).
build/layout/sampler_quad_sim.spice: build/layout/sampler_quad.gds cells/sampler_quad_ext.tcl cells/sampler_quad_netlist.py
	rm -f build/layout/sampler_quad_flat.spice build/layout/*.ext
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../cells/sampler_quad_ext.tcl < /dev/null > sampler_quad_ext.log 2>&1
	@test -s build/layout/sampler_quad_flat.spice || { tail -20 build/layout/sampler_quad_ext.log; echo "layout: no extraction"; exit 1; }
	python3 cells/sampler_quad_netlist.py build/layout/sampler_quad_flat.spice $@

layout-plot: build/layout/sampler_quad.gds
	$(KLAYOUT_PY) cells/sampler_quad_gds.py plot $< doc/plots/sampler_quad_layout.png

# ---------------------------------------------------------------- python venv
venv: .venv/installed
.venv/installed: requirements.txt
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build

# ---------------------------------------------------------------- test command
# The measurement code's tests, then `signoff run` whole on each configuration in signoff/, then the
# pending list. Only a last line SIGNOFF PASS is signed off.
test: venv netlist layout
	$(VENV_PATH) $(PY) -m pytest -q tests
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; $(VENV_PATH) signoff run $$c; done
	@echo "== signoff/pending"; cat signoff/pending

# ---------------------------------------------------------------- main job
# The lane at tt on the long channel. signoff sim exits non-zero while any row on the bench lacks a
# value, so success here is the lane's own figures file; the eye goes to doc/plots/eye_long_tt.png.
lane: venv netlist layout
	-$(VENV_PATH) signoff sim signoff/ocapick.toml lane_long --corner tt
	@test -s $(LANE_RUN)/figures.json || { echo "lane: the lane did not run (no figures.json)"; exit 1; }
	cp $(LANE_RUN)/eye.png doc/plots/eye_long_tt.png
	@echo "== lane_long at tt (extracted quad):"; cat $(LANE_RUN)/figures.json

# ---------------------------------------------------------------- longer runs, outside CI
# The plots of doc/plots/ that come from benches: the model's burst-resume scan and bathtub at
# slow, and the training trace of bench logic (tt); each run prints its figures.
MODEL_RUN  := build/signoff/ocapick.sim.model/spec/model/slow
LOGIC_RUN  := build/signoff/ocapick.sim.logic/spec/logic/tt
plots: venv netlist layout
	-$(VENV_PATH) signoff sim signoff/ocapick.toml model --corner slow
	@test -s $(MODEL_RUN)/burst_scan.png || { echo "plots: bench model wrote no burst_scan.png"; exit 1; }
	cp $(MODEL_RUN)/burst_scan.png doc/plots/burst_scan_slow.png
	cp $(MODEL_RUN)/bathtub.png doc/plots/bathtub_slow.png
	-$(VENV_PATH) signoff sim signoff/ocapick.toml logic
	@test -s $(LOGIC_RUN)/training_trace.png || { echo "plots: bench logic wrote no training_trace.png"; exit 1; }
	cp $(LOGIC_RUN)/training_trace.png doc/plots/training_trace.png

# The delimiter search on the model at slow (report: doc/delimiter_search.txt).
delimiter: venv netlist
	-$(VENV_PATH) signoff sim signoff/ocapick.toml model --corner slow
	@test -s $(MODEL_RUN)/blocks.json || { echo "delimiter: bench model wrote no blocks.json"; exit 1; }
	$(VENV_PATH) $(PY) bench/delimiter_search.py $(MODEL_RUN)/blocks.json

# The block and model benches at the crossed corners, outside CI (doc/crossed_corners.rst).
crossed: venv netlist layout
	$(VENV_PATH) signoff run bench/crossed.toml -j 2

# The trim sign's settling on the extracted quad, outside CI (doc/notes/sampler-sign-settle-time.md).
sign-settle: venv netlist layout
	$(VENV_PATH) signoff sim bench/sign_settle.toml sign_settle --corner slow_cold,slow,tt,fast -j 4

# ---------------------------------------------------------------- flow
# rx_logic through the stock OpenROAD flow (bench/flow.py), by hand; its routed GDS makes the
# picture doc/plots/flow_routed.png (bench/flow/plot.py).
FLOW_RUN := build/signoff/flow
FLOW_GDS := $(FLOW_RUN)/spec/flow/tt/results/ihp-sg13g2/rx_logic/base/6_final.gds

flow: venv
	$(VENV_PATH) signoff sim signoff/ocapick.toml flow -j 1 --out $(FLOW_RUN)

flow-plot:
	@test -s $(FLOW_GDS) || { echo "flow-plot: no $(FLOW_GDS); run make flow first"; exit 1; }
	$(KLAYOUT_PY) bench/flow/plot.py $(FLOW_GDS) doc/plots/flow_routed.png
