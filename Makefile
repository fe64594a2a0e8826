# scissorgate_ilcm build and test
VENV := build/venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy scipy matplotlib cocotb pytest
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt

SHEETS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SHEETS))
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all netlists logic logic-bench lock lock-full test clean

all: $(VENV)/ready netlists logic

# Python packages of the benches and tests
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no subcircuit"; cat build/xschem/$*.log; exit 1)

# logic for d_cosim under Icarus; the development decks use the first-cut port list
logic: build/logic/ilcm_logic.vvp build/logic/dev_logic.vvp

build/logic/ilcm_logic.vvp: $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s ilcm_logic $(RTL)

build/logic/dev_logic.vvp: $(RTL) tb/logic/dev_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s dev_logic $(RTL) tb/logic/dev_logic.sv

# self-checking logic bench, cocotb on Icarus around the loop model
logic-bench: all
	$(PYTHON) tb/logic/run_logic_bench.py

# main job: the loop bench at one corner, through the sign-off's own corner and models
lock: all
	signoff sim signoff/ilcm.toml loop --corner $(CORNER) --out build/signoff/lock_$(CORNER)
	@mkdir -p doc/img
	cp "$$(find build/signoff/lock_$(CORNER) -name lock_transient.png | head -n 1)" doc/img/lock_transient_$(CORNER).png

# the whole loop on transistors in one run from the presets, over an hour a corner; not a sign-off bench
lock-full: all
	$(PYTHON) tb/bench.py loop-full --corner $(CORNER) --workdir build/runs/lock_full_$(CORNER)

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
