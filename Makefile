# pigrail build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pigrail.toml
SIM := build/signoff/pigrail.sim

export TMPDIR := /tmp

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/pigrail_core.gds

.PHONY: all startup deps ctrl sizing test signoff layout layout-png clean

all: startup

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

ctrl: build/ctrl/pigrail_ctrl.spice

build/ctrl/pigrail_ctrl.json: rtl/pigrail_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp CTRL_JSON=$@ yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl

build/ctrl/pigrail_ctrl.spice: build/ctrl/pigrail_ctrl.json pigrail/netlist.py build/deps.stamp
	$(PYTHON) -m pigrail.netlist $< $@

# switch and phase benches at slow_hot feed the sizing. R_OUT is the root-sum target at 1.7 V:
# the stage bench reads about 6 % above it and loses overdrive at the 1.65 V trough of the
# supply-rejection sine, where it must stay under 150 ohm
R_OUT := 133
sizing: build/sizing/sizes.txt

build/sizing/sizes.txt: benches/switch_ron.sp benches/phase.sp spice/pigrail_phase.spice pigrail/sizing.py build/deps.stamp Makefile
	mkdir -p build/sizing
	$(SIGNOFF) sim $(CONFIG) ron --corner slow_hot > build/sizing/ron.txt
	cp $(SIM).ron/spec/ron/slow_hot/run.log build/sizing/ron_slow_hot.log
	$(SIGNOFF) sim $(CONFIG) phase --corner slow_hot > build/sizing/phase.txt
	cp $(SIM).phase/spec/phase/slow_hot/run.log build/sizing/phase_slow_hot.log
	$(PYTHON) -m pigrail.sizing build/sizing/ron_slow_hot.log --phase-log build/sizing/phase_slow_hot.log --r-out $(R_OUT) > $@.tmp
	mv $@.tmp $@
	cat $@

# main job: the whole circuit's cold start at typical, with a plot of VOUT and the phases
startup: ctrl layout build/deps.stamp
	$(SIGNOFF) sim $(CONFIG) startup --corner tt | tee build/startup_tt.txt
	$(PYTHON) -m pigrail.plots startup $(SIM).startup/spec/startup/tt/startup.dat build/startup_tt.png

test: ctrl sizing build/deps.stamp
	$(PYTHON) -m pytest -q tests

# drawn core: the klayout.db script reads every size from the netlist; every bench simulates its
# extraction, and signoff/pigrail_core.toml holds its own checks
layout: $(CORE_GDS)

$(CORE_GDS): layout/pigrail_core.py spice/pigrail_core.spice
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/pigrail_core.py spice/pigrail_core.spice $@

layout-png: doc/layout_core.png

doc/layout_core.png: $(CORE_GDS) layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@ 900

signoff: ctrl layout build/deps.stamp
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
