XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlists channel lane test clean

all: deps netlists channel

# Python packages that the model, the benches and the tests import
deps: build/.deps

build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check scipy matplotlib pytest cocotb
	@touch $@

netlists: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several start at once
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $< >/dev/null
	@test -s $@

channel: build/channel/channel.spice

build/channel/channel.spice: murva/channel.py | build/.deps
	$(PYTHON) -m murva.channel --write $@

lane: all
	signoff sim signoff/murva.toml lane --corner tt

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
