# Ocapick build. `make` netlists the xschem leaf cells; `make test` is the project's test command.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PY         := .venv/bin/python
LEAVES     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist venv test lane signoff clean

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
