# Ocapick build. `make` netlists the xschem leaf cells; `make test` is the project's test command.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PY         := .venv/bin/python
LEAVES     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist venv test lane clean

all: netlist

# xschem writes the top cell as **.subckt comments; the deck-includable form has real lines.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

netlist: $(NETLISTS)

venv: .venv/bin/python
.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/pip install -q numpy scipy scikit-rf matplotlib pytest cocotb

clean:
	rm -rf build

# The project's test command (README): the measurement code's tests, then `signoff run` whole on
# each configuration in signoff/, then the pending list. Only a last line SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: venv netlist
	PATH=$(CURDIR)/.venv/bin:$$PATH .venv/bin/python -m pytest -q tests
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $$c; done
	@echo "== signoff/pending"; cat signoff/pending

# The main job: the lane at tt on the long channel; its eye goes to doc/plots/eye_long_tt.png.
lane: venv netlist
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/ocapick.toml lane_long --corner tt
	cp build/signoff/ocapick.sim.lane_long/spec/lane_long/tt/eye.png doc/plots/eye_long_tt.png
