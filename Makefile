# yardsynth

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
CORNER ?= typical

.PHONY: all setup tools test loop loop-settle loop-transistor ring logic dtc signoff pending plots behavioural crossings tempsweep clean

all: loop

# set up the Python environment
$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done tools

# check the machine's tools
tools:
	@for tool in ngspice iverilog yosys tclsh signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing d_cosim Icarus library"; exit 1; }

# unit tests of the measurements and the logic
test: setup
	iverilog -g2012 -o build/fracacc.lint rtl/fracacc.sv
	$(PYTHON) -m pytest -q tests

# closed loop at one corner
loop: setup
	signoff sim signoff/yardsynth.toml loop --corner $(CORNER)

# ring tuning bench at one corner
ring: setup
	signoff sim signoff/yardsynth.toml ring --corner $(CORNER)

# settling run alone at one corner
loop-settle: setup
	tclsh scripts/looprun.tcl build/loop-settle-$(CORNER) $(CORNER) -transistor 0

# settling run and then the run on transistors alone, outside signoff
loop-transistor: setup
	tclsh scripts/looprun.tcl build/loop-transistor-$(CORNER) $(CORNER)

# behavioural loop at typical
behavioural: setup
	tclsh scripts/looprun.tcl build/behavioural typical -mode behavioural -settle 400

# whole sign-off
signoff: setup
	signoff run signoff/yardsynth.toml

pending:
	@cat signoff/pending

# plots for the documents
plots: setup
	$(PYTHON) scripts/plot_lock.py build/behavioural/behavioural.dat --out doc/lock_behavioural.png \
	    --title "Behavioural loop, N = 24.3, typical (make behavioural)"
	$(PYTHON) scripts/plot_lock.py build/loop-settle-typical/settle.dat --out doc/lock_settle_typical.png \
	    --title "Settling run, N = 24.3, typical (loop bench, schematic)"

# logic bench and reset test
logic: setup
	tclsh tb/run.tcl all

# DTC bench with mismatch at one corner
dtc: setup
	signoff sim signoff/yardsynth.toml dtc --corner $(CORNER)

# block benches at the crossings of process, supply and temperature
crossings: setup
	tclsh scripts/crossings.tcl

# ring band picked at one end of the temperature range and held at the other
tempsweep: setup
	for corner in typical slow fast; do \
	    tclsh scripts/blocksim.tcl benches/blocks/tempsweep.sp $$corner $(CURDIR)/build/tempsweep-$$corner || exit 1; \
	done

clean:
	rm -rf build
