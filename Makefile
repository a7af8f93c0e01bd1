# pigrail build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pigrail.toml
SIM := build/signoff/pigrail.sim

export TMPDIR := /tmp

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/pigrail_core.gds

.PHONY: all startup deps ctrl sizing test signoff crossings layout layout-png layout-check clean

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
# SA4 and SA5 at twice their balanced width hold C2 and C3 bottom within about 0.12 V of VSS in
# phase A, where SA4's and SB4's gates would otherwise exceed the device rating
GROUND_SCALE := 2
sizing: build/sizing/sizes.txt

build/sizing/sizes.txt: benches/switch_ron.sp benches/phase.sp spice/pigrail_phase.spice pigrail/sizing.py build/deps.stamp Makefile
	mkdir -p build/sizing
	$(SIGNOFF) sim $(CONFIG) ron --corner slow_hot > build/sizing/ron.txt
	cp $(SIM).ron/spec/ron/slow_hot/run.log build/sizing/ron_slow_hot.log
	$(SIGNOFF) sim $(CONFIG) phase --corner slow_hot > build/sizing/phase.txt
	cp $(SIM).phase/spec/phase/slow_hot/run.log build/sizing/phase_slow_hot.log
	$(PYTHON) -m pigrail.sizing build/sizing/ron_slow_hot.log --phase-log build/sizing/phase_slow_hot.log --r-out $(R_OUT) --ground-scale $(GROUND_SCALE) > $@.tmp
	mv $@.tmp $@
	cat $@

# main job: the whole circuit's cold start at typical, with a plot of VOUT and the phases
startup: ctrl build/deps.stamp
	$(SIGNOFF) sim $(CONFIG) startup --corner tt | tee build/startup_tt.txt
	$(PYTHON) -m pigrail.plots startup $(SIM).startup/spec/startup/tt/startup.dat build/startup_tt.png

test: ctrl sizing build/deps.stamp
	$(PYTHON) -m pytest -q tests

# crossings of the input range, temperature and process that the sign-off corners leave out, run
# by hand and never by CI. Each corner's printout is kept as build/cross/CORNER_GROUP.txt beside
# its run folder; a file already there is not run again unless a circuit or bench changed. The
# whole-circuit benches run at the crossing's own temperature only, since the startup rows' list of
# both ends would repeat one run and add the other end, which the sign-off corners already reach
CROSS_CONFIG := crossings/pigrail_crossings.toml
CROSS_CORNERS := slow_cold_high fast_hot_low fast_cold_high slow_passives_fast fast_passives_slow
CROSS_BLOCKS := phase comp divider offset ron rout
CROSS_CIRCUIT := startup steady
CROSS_TEMP := import sys, tomllib; print(next(c['temp'] for c in tomllib.load(open('$(CROSS_CONFIG)', 'rb'))['corner'] if c['name'] == sys.argv[1]))
CROSS_SOURCES := $(CROSS_CONFIG) $(CONFIG) signoff/pigrail.limits.toml $(wildcard spice/*.spice benches/*.sp benches/*.spice) pigrail/measure.py pigrail/stress.py

crossings: $(foreach corner,$(CROSS_CORNERS),build/cross/$(corner)_blocks.txt build/cross/$(corner)_circuit.txt)
	grep -h '^row ' $^

build/cross/%_blocks.txt: $(CROSS_SOURCES) | build/ctrl/pigrail_ctrl.spice build/deps.stamp
	mkdir -p build/cross
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BLOCKS) --corner $* -j 2 --out build/cross/$*_blocks > $@.tmp 2>&1
	mv $@.tmp $@

build/cross/%_circuit.txt: $(CROSS_SOURCES) | build/ctrl/pigrail_ctrl.spice build/deps.stamp
	mkdir -p build/cross
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_CIRCUIT) --corner $* --at temp=$$($(PYTHON) -c "$(CROSS_TEMP)" $*) -j 2 --out build/cross/$*_circuit > $@.tmp 2>&1
	mv $@.tmp $@

# drawn core: the klayout.db script reads every size from the netlist. Its checks
# (layout/pigrail_core.toml) are not part of make signoff until the extracted core meets its row
layout: $(CORE_GDS)

$(CORE_GDS): layout/pigrail_core.py spice/pigrail_core.spice
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/pigrail_core.py spice/pigrail_core.spice $@

layout-png: doc/layout_core.png

doc/layout_core.png: $(CORE_GDS) layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@ 900

layout-check: ctrl layout
	$(SIGNOFF) run layout/pigrail_core.toml

signoff: ctrl build/deps.stamp
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
