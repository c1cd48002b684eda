PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/quadosc.toml
BENCH ?= cal
CORNER ?= tt

# python packages live in a virtual environment under build/, first on PATH
VENV := build/venv
PYTHON_READY := $(VENV)/ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist logic venv sim cal test signoff clean

all: netlist logic

netlist: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several start at once
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit $* in $@"; exit 1; }

venv: $(PYTHON_READY)

$(PYTHON_READY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sim: netlist logic venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the main job: calibration at tt, with a plot of v1 and v2
cal: netlist logic venv
	signoff sim $(CONFIG) cal --corner tt; status=$$?; \
	python3 -m tools.plot_cal build/signoff/quadosc.sim.cal/spec/cal/tt build/cal_tt.png && exit $$status

test: logic venv
	python3 -m pytest -q tests

signoff: netlist logic venv
	signoff run $(CONFIG)

clean:
	rm -rf build

# calibration logic for d_cosim
logic: build/logic/quadosc_cal.vvp

build/logic/quadosc_cal.vvp: rtl/quadosc_cal.sv tb/quadosc_cal_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s quadosc_cal_cosim -o $@ $^
