# tulbpsd build: netlists from xschem, tests, signoff runs
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/sch/,$(addsuffix .spice,$(CELLS)))
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlist rtl layout test modulator cpu-probe model crossings signoff clean
.PHONY: model-runs sweep-sndr sweep-image model-sensitivity image-transistors image-compare
all: netlist layout

# the benches load the controller through d_cosim, so it is built with the netlists
netlist: $(NETLISTS) rtl

build/sch/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/sch $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/sch --netlist_filename $*.spice $< >build/sch/$*.log 2>&1 || (cat build/sch/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)
	@# keep the cell's own subcircuit; its children come from their own netlists
	@awk '/^\.subckt $* /{on=1} on{print} on&&/^\.ends/{exit}' $@ > $@.own && mv $@.own $@

# controller for ngspice's d_cosim (Icarus)
rtl: build/rtl/tulbpsd_ctrl.vvp

build/rtl/%.vvp: rtl/%.sv
	@mkdir -p build/rtl
	@echo "iverilog $*"
	@iverilog -g2012 -Wall -o $@ $<

# each layout script runs in build/layout and writes CELL.mag and CELL.gds there
layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "layout $*"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 || (cat $*.log; exit 1)
	@test -s $@ || (echo "no $@"; exit 1)

test:
	$(PYTHON) -m pytest -q tests

modulator: netlist layout
	signoff sim signoff/tulbpsd.toml modulator --corner tt

# one microsecond of the whole macro at the slowest corner, to size the long benches
cpu-probe: netlist layout
	signoff sim signoff/tulbpsd.toml cpu_probe --corner ss_cold

# the loop model's coefficient search (about 8,600 runs) and the chosen set's sweeps
model:
	@mkdir -p doc/sweeps
	@echo "# Written by make model (python3 model/loop.py --search) on $$(date -u +%Y-%m-%d)" >doc/sweeps/loop_model.txt
	$(PYTHON) model/loop.py --search >>doc/sweeps/loop_model.txt
	@cat doc/sweeps/loop_model.txt

# block benches at the corner crossings, once, outside CI; writes doc/crossings.md
crossings: netlist layout
	$(PYTHON) tools/crossings.py

# the model bench at every corner, for the sweeps; each leaves its block figures and plusargs
SWEEP_RUNS := build/sweep
SWEEP_CORNERS := tt ss_cold ff_hot
model-runs: netlist layout
	@rm -rf $(SWEEP_RUNS)
	@mkdir -p $(SWEEP_RUNS)
	@for corner in $(SWEEP_CORNERS); do \
	  signoff sim signoff/tulbpsd.toml model --corner $$corner --out $(SWEEP_RUNS)/sim_$$corner \
	    >$(SWEEP_RUNS)/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(SWEEP_CORNERS); do \
	  test -s $(SWEEP_RUNS)/sim_$$corner/spec/model/$$corner/model_plusargs.json \
	    || { cat $(SWEEP_RUNS)/$$corner.log; exit 1; }; \
	  cp -r $(SWEEP_RUNS)/sim_$$corner/spec/model/$$corner $(SWEEP_RUNS)/$$corner; \
	done

# long sweeps on the model; their tables and plots are committed in doc/sweeps, failures too
sweep-sndr: model-runs
	$(PYTHON) model/sweep.py sndr $(SWEEP_RUNS) doc/sweeps

sweep-image: model-runs
	$(PYTHON) model/sweep.py image $(SWEEP_RUNS) doc/sweeps

# what the parameters that the agreement run leaves nominal do to its tone
model-sensitivity: model-runs
	$(PYTHON) model/sensitivity.py $(SWEEP_RUNS) doc/sweeps/model_sensitivity.md

# the image of the whole macro on transistors, the corners side by side, against the model
# on the same records; the long runs stay in build/image, so image-compare can redo the model
IMAGE_RUNS := build/image
IMAGE_CORNERS := tt ss_cold ff_hot
IMAGE_COMPARE = $(PYTHON) model/image_compare.py --runs $(IMAGE_RUNS) --sweep $(SWEEP_RUNS) \
  --corners "$(IMAGE_CORNERS)" --doc doc/image_transistors.md
image-transistors: netlist layout model-runs
	@mkdir -p $(IMAGE_RUNS)
	@for corner in $(IMAGE_CORNERS); do \
	  rm -rf $(IMAGE_RUNS)/$$corner $(IMAGE_RUNS)/$$corner.log; \
	  signoff sim signoff/tulbpsd.toml image_transistors --corner $$corner --out $(IMAGE_RUNS)/$$corner \
	    >$(IMAGE_RUNS)/$$corner.log 2>&1 & \
	done; wait
	$(IMAGE_COMPARE) --command "make image-transistors"

image-compare:
	$(IMAGE_COMPARE) --command "make image-compare"

signoff: netlist layout
	signoff run signoff/tulbpsd.toml

clean:
	rm -rf build
