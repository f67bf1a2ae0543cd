# tulbpsd build: netlists from xschem, tests, signoff runs
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/sch/,$(addsuffix .spice,$(CELLS)))
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlist layout test modulator cpu-probe model crossings signoff clean
all: netlist layout

netlist: $(NETLISTS)

build/sch/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/sch $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/sch --netlist_filename $*.spice $< >build/sch/$*.log 2>&1 || (cat build/sch/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)
	@# keep the cell's own subcircuit; its children come from their own netlists
	@awk '/^\.subckt $* /{on=1} on{print} on&&/^\.ends/{exit}' $@ > $@.own && mv $@.own $@

# each layout script runs in build/layout and writes CELL.mag and CELL.gds there
layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "layout $*"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 || (cat $*.log; exit 1)
	@test -s $@ || (echo "no $@"; exit 1)

test:
	$(PYTHON) -m pytest -q tests

modulator: netlist
	signoff sim signoff/tulbpsd.toml modulator --corner tt

# one microsecond of the whole macro at the slowest corner, to size the long benches
cpu-probe: netlist
	signoff sim signoff/tulbpsd.toml cpu_probe --corner ss_cold

model:
	$(PYTHON) model/loop.py

# block benches at the corner crossings, once, outside CI; writes doc/crossings.md
crossings: netlist layout
	$(PYTHON) tools/crossings.py

signoff: netlist
	signoff run signoff/tulbpsd.toml

clean:
	rm -rf build
