# Coqlo build and verification

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)

LEAVES := $(sort coqlo_rdac $(basename $(notdir $(wildcard xschem/*.sch))))
# the drawn leaves, each laid out by its own script in layout/
DRAWN := coqlo_ota coqlo_rdac coqlo_mirror coqlo_comp
NETLISTS := $(LEAVES:%=cells/%.spice)

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
VREF_ERR ?= 0
SEEDS ?= 30

.PHONY: all netlist sim mc test clean
-include mk/*.mk

all: netlist

netlist: $(NETLISTS)

# the trim string is the one schematic typed out by a script
xschem/coqlo_rdac.sch: xschem/gen_rdac.py
	$(PYTHON) xschem/gen_rdac.py

# xschem exits 1 with no netlist where HOME has no .xschem folder
cells/%.spice: xschem/%.sch
	@mkdir -p cells $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/cells $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# designer's runs, judged by no row
sim: netlist
	@mkdir -p build/sim
	signoff sim sim/coqlo_sim.toml sim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) > build/sim/sim.log || { cat build/sim/sim.log; exit 1; }
	@cat build/sim/sim.log
	@sh sim/printed.sh build/sim/sim.log sim freq_khz duty_pct idd_ua

clean:
	rm -rf build cells spec

mc: netlist
	@mkdir -p build/sim
	signoff sim sim/coqlo_sim.toml mc_comp mc_igen --samples $(SEEDS) --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) > build/sim/mc.log || { cat build/sim/mc.log; exit 1; }
	@cat build/sim/mc.log
	@sh sim/printed.sh build/sim/mc.log mc_comp offset_mv
	@sh sim/printed.sh build/sim/mc.log mc_igen i_ua

# the CI: builds from source, runs the unit tests and the whole sign-off
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

test: netlist logic gates layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
