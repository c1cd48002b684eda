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

.PHONY: all netlist logic venv layout extract layout_png sim cal test signoff clean crossings supply_order cal_seeds

all: netlist logic layout extract

netlist: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several start at once
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit $* in $@"; exit 1; }

# the conveyor core, drawn by one Magic script; Magic leaves EXTBlock out of
# rppd, so it is added to each GDS afterwards
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := iccii iccii_soft

layout: build/layout/ready

build/layout/ready: layout/conveyor.tcl tools/extblock.py $(PYTHON_READY)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/conveyor.tcl </dev/null >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@for cell in $(LAYOUT_CELLS); do \
	  test -s build/layout/$$cell.gds || { cat build/layout/magic.log; echo "no GDS for $$cell"; exit 1; }; \
	  python3 tools/extblock.py build/layout/$$cell.gds || exit 1; \
	done
	touch $@

# magic writes each finger as a device of its own, and the cal run at tt did
# not finish in 30 min on that; the benches simulate it with the fingers merged
extract: build/merged/ready

build/merged/ready: build/layout/ready $(NETLISTS) tools/merge_fingers.py
	signoff extract signoff/core.toml $(LAYOUT_CELLS)
	@mkdir -p build/merged
	for cell in $(LAYOUT_CELLS); do python3 -m tools.merge_fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done
	touch $@

layout_png: layout
	for cell in $(LAYOUT_CELLS); do python3 tools/plot_layout.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

venv: $(PYTHON_READY)

$(PYTHON_READY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sim: netlist logic venv extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the main job: calibration at tt, with a plot of v1 and v2
cal: netlist logic venv extract
	signoff sim $(CONFIG) cal --corner tt; status=$$?; \
	python3 -m tools.plot_cal build/signoff/quadosc.sim.cal/spec/cal/tt build/cal_tt.png && exit $$status

test: logic venv
	python3 -m pytest -q tests

signoff: netlist logic venv extract
	signoff run $(CONFIG)

clean:
	rm -rf build

# each block's shortest bench at the crossings of the specification's ranges,
# two runs at a time, outside CI; the table goes into doc/crossings.rst by hand
CROSSINGS := crossings/crossings.toml
CROSSING_BENCHES := bias r4dac lvlshift peakdet conveyor stab startup cal
CROSSING_CORNERS := cold_high,hot_low,slow_bcs,fast_wcs
CROSSING_JOBS ?= 2

crossings: netlist logic venv extract
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings/sim \
	  >build/crossings/sim.log 2>&1; status=$$?; cat build/crossings/sim.log; \
	python3 -m tools.crossings build/crossings/sim.log build/crossings/sim/spec >build/crossings/table.rst && \
	echo "table in build/crossings/table.rst, revision $$(git rev-parse --short HEAD)"; exit $$status

# the whole calibration on twenty mismatch seeds at slow, outside CI
SEED_JOBS ?= 4

cal_seeds: netlist logic venv extract
	@mkdir -p build/cal_seeds
	signoff sim $(CONFIG) cal --corner slow --samples 20 -j $(SEED_JOBS) --out build/cal_seeds/sim \
	  >build/cal_seeds/sim.log 2>&1; status=$$?; cat build/cal_seeds/sim.log; \
	echo "revision $$(git rev-parse --short HEAD)"; exit $$status

# whole circuit with vddd up first and vdd ramped over 1 ms
supply_order: netlist logic venv extract
	@mkdir -p build/supply_order
	signoff sim $(CROSSINGS) supply_order --corner $(CORNER) --out build/supply_order/$(CORNER)

# calibration logic for d_cosim, compiled by the Icarus installed beside ngspice, whose vvp
# runtime d_cosim loads; another Icarus earlier on PATH writes a file that runtime refuses
NGSPICE_BIN := $(dir $(shell command -v ngspice))
IVERILOG := $(or $(wildcard $(NGSPICE_BIN)iverilog),iverilog)

logic: build/logic/quadosc_cal.vvp

build/logic/quadosc_cal.vvp: rtl/quadosc_cal.sv tb/quadosc_cal_cosim.sv
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -s quadosc_cal_cosim -o $@ $^
